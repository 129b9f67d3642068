"""The typed-out netlists equal what their scripts write now."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("script, netlist", [
    ("circuits/gen_bias_ladder.py", "circuits/bias_ladder.spice"),
    ("circuits/gen_tap_mux.py", "circuits/tap_mux.spice"),
])
def test_netlist_matches_generator(script, netlist):
    written = subprocess.run([sys.executable, str(ROOT / script)], check=True,
                             capture_output=True, text=True).stdout
    assert written == (ROOT / netlist).read_text()


def test_tap_mux_selects_every_tap_once():
    # walk the tree from out down to the taps for every code, reading which gate each device sees
    devices = {}
    for line in (ROOT / "circuits/tap_mux.spice").read_text().splitlines():
        if line.startswith("xl"):
            name, drain, gate, source = line.split()[:4]
            devices.setdefault(drain, []).append((name, gate, source))

    reached = []
    for code in range(32):
        node = "out"
        for level in range(4, -1, -1):
            bit = (code >> level) & 1
            on = {f"st{level}": bit == 1, f"sn{level}": bit == 0}
            # an nfet conducts on a high gate, a pfet on a low one
            sources = {source for name, gate, source in devices[node]
                       if (name.endswith(("n0", "n1")) and on[gate])
                       or (name.endswith(("p0", "p1")) and not on[gate])}
            assert len(sources) == 1, (code, level, sources)
            node = sources.pop()
        reached.append(node)
    assert reached == [f"tap{code}" for code in range(32)]
