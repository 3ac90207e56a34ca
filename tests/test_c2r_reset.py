# ----------------------------------------------------------------------------
# test_c2r_reset.py    reset bench against a run measured apart
# ----------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

import pytest

import ngspice

DECK      = ngspice.ROOT / "benches" / "c2r_reset.sp"
CORNER    = "ss_100C_1v60"
TOLERANCE = 0.05

# One cell with A and B high and Y high from the operating point, one RESET_B
# edge, and the waveforms written out so the crossings are found in Python.
SINGLE = """* one vudra_c2r_1 reset from A and B high
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
va a 0 {vdd}
vb b 0 {vdd}
vreset reset_b 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
xcell a b reset_b vgnd vgnd vpwr vpwr y vudra_c2r_1
cload y 0 6f
.control
tran 5p 12n 0 5p
set wr_singlescale
set numdgt=12
wrdata waves.txt v(reset_b) v(y) v(vpwr)
.endc
.end
"""


def crossing(times, values, level, start=0.0):
    """First downward crossing of level after start, linearly interpolated."""
    points = list(zip(times, values))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t1 > start and v0 > level >= v1:
            return t0 + (v0 - level) * (t1 - t0) / (v0 - v1)
    raise ValueError(f"no fall through {level:.4g} after {start:.4g} s")


def read_waves(path):
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 4 for row in rows):
        raise ValueError(f"{path} is not four columns of numbers")
    return [list(column) for column in zip(*rows)]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("c2r_reset")
    bench  = ngspice.wrap(DECK.read_text(), CORNER, ["vudra_c2r_1"])
    single = ngspice.wrap(SINGLE, CORNER, ["vudra_c2r_1"])
    with ThreadPoolExecutor(max_workers=2) as pool:
        first  = pool.submit(ngspice.run, folder / "bench", bench)
        second = pool.submit(ngspice.run, folder / "single", single)
        log = first.result()
        second.result()
    return ngspice.values(log, "time_ns"), read_waves(folder / "single" / "waves.txt")


def test_three_resets(runs):
    times, _ = runs
    assert len(times) == 3


def test_bench_matches_single_run(runs):
    times, (scale, reset, output, supply) = runs
    vdd   = supply[0]
    start = crossing(scale, reset, vdd / 2)
    end   = crossing(scale, output, 0.1 * vdd, start)
    alone = (end - start) * 1e9
    print(f"reset with A and B high: bench {times[0]:.4f} ns, single run {alone:.4f} ns")
    assert abs(times[0] - alone) <= TOLERANCE * alone


# ----------------------------------------------------------------------------
# crossing finder
# ----------------------------------------------------------------------------

def test_crossing_interpolates():
    assert crossing([0, 1, 2], [1.0, 1.0, 0.0], 0.5) == pytest.approx(1.5)


def test_crossing_ignores_rise_and_earlier_fall():
    times  = [0, 1, 2, 3, 4, 5]
    values = [1.0, 0.0, 1.0, 1.0, 0.0, 0.0]
    assert crossing(times, values, 0.5, start=2) == pytest.approx(3.5)


def test_crossing_missing():
    with pytest.raises(ValueError, match="no fall"):
        crossing([0, 1, 2], [0.0, 1.0, 1.0], 0.5)


def test_garbled_waves(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 1.6 0\n1e-12 1.6\n")
    with pytest.raises(ValueError, match="four columns"):
        read_waves(path)
