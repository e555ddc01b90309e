# ==============================================================================
# errors.py    Named errors of the sizing flow
# ==============================================================================


class FleckError(Exception):
    """Base of every error that Fleck raises."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

class DesignError(FleckError):
    """A design file that is garbled, incomplete or asks for the impossible."""


class KitError(DesignError):
    """The requested kit, or a file of it, is not on this machine."""


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

class SizingError(FleckError):
    """A value that no stage can be built from."""


class SegmentTooShortError(SizingError):
    """A resistor segment shorter than the kit's minimum length."""


class NonPositiveValueError(SizingError):
    """A loop value that reached zero or below."""


class NotConvergedError(SizingError):
    """The absorption loop ran out of iterations."""


class MatchLimitError(SizingError):
    """A reflection that Rs and Rp cannot remove, because it is reactive."""


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

class SimulationError(FleckError):
    """ngspice is missing, failed, timed out or left a figure unprinted."""


class BenchError(FleckError):
    """A bench output that is missing, garbled or cannot give its figure."""
