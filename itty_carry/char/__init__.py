# ------------------------------------------------------------------
# __init__.py : ngspice characteriser of extracted cells
# ------------------------------------------------------------------

from itty_carry import spice

GENERATOR = "python -m itty_carry.char"


class CharError(spice.SimulationError):
    pass
