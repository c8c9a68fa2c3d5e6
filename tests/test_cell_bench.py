"""Tests of the cell bench's copy of decoder row 0"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECODER_PREFIXES = ("xwr_", "xwg_", "xw0_", "xrep_", "xbn_", "xb0_")


def sizes(text):
    """Device name to its size parameters (w, l, ng and the junctions), for every sg13_lv device line."""
    found = {}
    for line in text.splitlines():
        if "sg13_lv_" not in line:
            continue
        name = line.split()[0]
        found[name] = tuple(re.findall(r"\b(?:w|l|ng|as|ad|ps|pd)=\S+", line))
    return found


def test_row_zero_devices_match_the_decoder():
    decoder = sizes((ROOT / "cells" / "row_decoder.spice").read_text())
    bench = sizes((ROOT / "benches" / "cell.sp").read_text())

    # compare every decoder device that the bench copies
    copied = [name for name in bench if name.startswith(DECODER_PREFIXES)]
    print(f"comparing {len(copied)} copied decoder devices")
    assert len(copied) >= 25
    for name in copied:
        assert name in decoder, f"{name} is not in the decoder"
        assert bench[name] == decoder[name], f"{name}: bench {bench[name]}, decoder {decoder[name]}"


def test_idle_rows_match_the_decoder():
    decoder = sizes((ROOT / "cells" / "row_decoder.spice").read_text())
    bench = sizes((ROOT / "benches" / "cell.sp").read_text())

    # check the loads that stand for the 15 idle rows
    driver = sizes((ROOT / "cells" / "wl_driver.spice").read_text())
    for row in range(1, 16):
        for part, original in (("p1", decoder["xw1_p1"]), ("n1", decoder["xw1_n1"]),
                               ("n2", decoder["xw1_n2"]), ("pd", decoder["xb1_pd"]),
                               ("po", driver["xpo"])):
            assert bench[f"xidle{row}_{part}"] == original, f"xidle{row}_{part}"
