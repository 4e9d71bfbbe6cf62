"""mcs_clkbuf_2: clock buffer, drive 2: mcs_clkbuf_1's topology with five
output fingers and an input inverter at full row width, for about 35 fF (a
row of some fourteen mcs_dfftspc_1 clock pins plus wire) at the same edges."""
import importlib.util
from pathlib import Path

_spec = importlib.util.spec_from_file_location(
    "mcs_clkbuf_1_netlist", Path(__file__).resolve().parents[1] / "mcs_clkbuf_1" / "netlist.py")
_base = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_base)

PORTS, PORT_DIRS, BENCH = _base.PORTS, _base.PORT_DIRS, _base.BENCH
PARAMS = dict(_base.PARAMS, wp1=0.70, wn1=0.53)
FINGERS = 5
SIZING_LOAD_FF = 35.0   # the sizing loop's load: the row this buffer is meant to drive
DEVICES = _base.devices(FINGERS)
