import os
import stat

import pytest

from luabias import ngspice
from luabias.errors import LuabiasError

DIVIDER = """* divider
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
let half = v(b)
print half
.endc
.end
"""


def fake_ngspice(tmp_path, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    return {**os.environ, "PATH": f"{folder}:/usr/bin:/bin"}


def test_divider(tmp_path):
    assert ngspice.run(DIVIDER, tmp_path / "run", ["half"]) == {"half": pytest.approx(0.5)}
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_missing_ngspice(tmp_path):
    with pytest.raises(LuabiasError, match="ngspice is not on PATH"):
        ngspice.run(DIVIDER, tmp_path, ["half"], base_environment={"PATH": str(tmp_path / "empty")})


def test_garbled_line(tmp_path):
    deck = DIVIDER.replace("R2 b 0 1k", "R2 b 0 1k\nR3 b")
    with pytest.raises(LuabiasError, match="not a valid resistor"):
        ngspice.run(deck, tmp_path, ["half"])


def test_missing_section(tmp_path):
    deck = DIVIDER.replace("V1 a 0 1", ".lib cornerMOShv.lib mos_nothere\nV1 a 0 1")
    with pytest.raises(LuabiasError, match="ngspice failed: .*mos_nothere"):
        ngspice.run(deck, tmp_path, ["half"])


def test_missing_figure(tmp_path):
    with pytest.raises(LuabiasError, match="printed no figure whole"):
        ngspice.run(DIVIDER, tmp_path, ["half", "whole"])


def test_unparsable_figure(tmp_path):
    environment = fake_ngspice(tmp_path, 'echo "half = 0.5x"')
    with pytest.raises(LuabiasError, match="half = 0.5x is not a number"):
        ngspice.run(DIVIDER, tmp_path / "run", ["half"], base_environment=environment)


def test_not_finite_figure(tmp_path):
    environment = fake_ngspice(tmp_path, 'echo "half = nan"')
    with pytest.raises(LuabiasError, match="not finite"):
        ngspice.run(DIVIDER, tmp_path / "run", ["half"], base_environment=environment)


def test_exit_status(tmp_path):
    environment = fake_ngspice(tmp_path, 'echo "half = 0.5"; exit 3')
    with pytest.raises(LuabiasError, match="exit status 3"):
        ngspice.run(DIVIDER, tmp_path / "run", ["half"], base_environment=environment)


def test_time_out(tmp_path):
    environment = fake_ngspice(tmp_path, "exec sleep 30")
    with pytest.raises(LuabiasError, match="did not finish within 1 s"):
        ngspice.run(DIVIDER, tmp_path / "run", ["half"], timeout=1, base_environment=environment)


def test_environment(tmp_path):
    environment = fake_ngspice(tmp_path, 'echo "threads = $OMP_NUM_THREADS"; echo "pdk = $PDK"')
    assert ngspice.run(DIVIDER, tmp_path / "run", ["threads"], base_environment=environment) == {"threads": 1.0}
    assert "pdk = ihp-sg13g2" in (tmp_path / "run" / "deck.log").read_text()


def test_figure_lines():
    text = "x = 1.5e-3\nqs   =  2.1e-15 from=  0 to=  1e-06\nWarning: something\n y=2"
    assert ngspice.figures(text) == {"x": "1.5e-3", "y": "2"}
    assert ngspice.trouble(text) == ["Warning: something"]
