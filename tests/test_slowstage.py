"""A ripple counter of our extracted flops at mos_ff 1.32 V 125 C (the deck
mcs.slowstage confirms ripple8's lowest input clock with): it counts while
every dynamic stage's clock is above its cell's lowest clock and miscounts
once the last stage's clock falls below it."""
import json

import pytest

from mcs import slowstage
from mcs.simulate import ROOT

FAST = "mcs_dfrtspc_1"


def _limit_mhz(cell):
    return json.loads((ROOT / "lib" / "char" / f"{cell}_fmin.json").read_text())["mhz"][slowstage.COND.name]


@pytest.mark.parametrize("cells, factor, counts", [
    ([FAST] * 3, 1.5, True),          # stage 2 at 1.5 x its lowest clock
    ([FAST] * 3, 1 / 1.5, False),     # stage 2 at 1 / 1.5 of it
])
def test_ripple_counts_while_each_dynamic_stage_is_fast_enough(cells, factor, counts, tmp_path):
    f_in = 4 * _limit_mhz(FAST) * factor       # stage 2 runs at a quarter of the input
    got, want = slowstage.ripple_counts(cells, 1e-6 / f_in, tmp_path)
    assert (got == want) is counts, (got, want)
