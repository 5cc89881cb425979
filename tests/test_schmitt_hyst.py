import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_hysteresis_deck_takes_the_dac_ii_count():
    """benches/schmitt_hyst.sp's nominal I_I is the DAC's ii count of 10 nA units."""
    dac = (ROOT / "netlist" / "katro_dac.spice").read_text()
    units = len(re.findall(r"^xii_\d+ ", dac, re.MULTILINE))
    deck = (ROOT / "benches" / "schmitt_hyst.sp").read_text()
    param = re.search(r"^\.param ii_units=(\d+)\s*$", deck, re.MULTILINE)
    assert units > 0
    assert param is not None
    assert int(param.group(1)) == units
