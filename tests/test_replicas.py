import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZES = ("w", "l", "ng", "b")


def instances(path):
    """Instance name to (model, sizes) for every subcircuit call in PATH."""
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        nodes = [field for field in fields[1:] if "=" not in field]
        found[fields[0].lower()] = (nodes[-1], {key: params[key] for key in SIZES if key in params})
    return found


BENCH = instances(ROOT / "tb" / "loop.sp")
OTA = instances(ROOT / "spice" / "navbuf_ota.sp")


@pytest.mark.parametrize("replica, devices", [
    ("xrep1", ["xm1a", "xm1b", "xm1c", "xm1d"]),
    ("xrep2", ["xm2a", "xm2b", "xm2c", "xm2d"]),
    ("xrep6", ["xm6"]),
    ("xrepz", ["xrz"]),
])
def test_replica_follows_the_netlist(replica, devices):
    for device in devices:
        assert BENCH[replica] == OTA[device], f"{replica} in tb/loop.sp differs from {device}"


def test_pair_instances_are_equal():
    assert len({str(OTA[name]) for name in OTA if re.fullmatch(r"xm[12][a-d]", name)}) == 1
