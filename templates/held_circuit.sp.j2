Xdut RFDET OUT REF IBIAS VDD 0 {{ cell }}

VDD VDD 0 {vdd}
VBG BG 0 {vdd}
IBIAS BG IBIAS {{ "%.6g" | format(ibias_a) }}
CLO OUT 0 {{ "%.6g" | format(load_f) }}
CLR REF 0 {{ "%.6g" | format(load_f) }}

* carrier, open-circuit amplitude of the source for its available power
.param amp=0 phase=0 rhold=1e15 vhold=0
VSRC SRC 0 dc 0 ac 0 sin(0 {amp} {{ "%.9g" | format(frequency_hz) }} 0 0 {phase})
{% include "network.sp.j2" %}
* hold of OUT, open until the quiescent voltage is known
RHOLD OUT HOLD {rhold}
VHOLD HOLD 0 dc {vhold}
* AC current at OUT for its resistance
IENV OUT 0 dc 0 ac 1

* Newton tolerances far below the defaults: at the defaults the held current
* carries an error of the solution that is larger than the figure
.options reltol={{ "%.3g" | format(reltol) }} vntol={{ "%.3g" | format(vntol_v) }} abstol={{ "%.3g" | format(abstol_a) }} chgtol={{ "%.3g" | format(chgtol_c) }} method=trap

