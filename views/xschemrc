# ==============================================================================
# xschemrc    Symbol search path of the Fleck views
# ==============================================================================

# xschem reads this file when it is started in this folder. The path is set
# in full, so that a user's own libraries cannot shadow a symbol here.
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
