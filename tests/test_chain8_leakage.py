# ----------------------------------------------------------------------------
# test_chain8_leakage.py    chain8 spacer leakage beside the kit's fa_1
# ----------------------------------------------------------------------------

import itertools
import random
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

import chain8_standin
import ngspice
import scripts
from char.cells import Cell

ROOT      = ngspice.ROOT
BENCH     = ROOT / "benches" / "chain8_leakage.py"
EXTRACTED = ROOT / "build" / "extracted"
BLOCK     = EXTRACTED / "vudra_chain8.spice"
KIT       = EXTRACTED / "sky130_fd_sc_hd__fa_1.spice"
DECK      = ROOT / "benches" / "leakage_vudra_central.sp"
CELLS     = chain8_standin.CELLS
CORNER    = "ss_100C_1v60"
HAND      = 0.3


bench  = scripts.load("benches/chain8_leakage.py")
writer = scripts.load("benches/write_leakage.py")
STATES = bench.STATES


def need(*paths):
    missing = [str(path.relative_to(ROOT)) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing; run make extract", pytrace=False)


def header(folder, corner):
    path = folder / f"header_{corner}.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(ngspice.header(corner))
    return path


def run_bench(folder, corner, netlist, kit=KIT):
    """The bench as signoff runs it, by its command line."""
    done = subprocess.run([sys.executable, str(BENCH), "--header", str(header(folder, corner)),
                           "--netlist", str(netlist), "--kit", str(kit), "--dir", str(folder / "runs")],
                          cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    return done.returncode, dict(ngspice.figures(done.stdout)), done.stderr


# ----------------------------------------------------------------------------
# worst chain state
# ----------------------------------------------------------------------------

def exhaustive(leakage, bits):
    best = None
    for ci in (0, 1):
        for a_word, b_word in itertools.product(range(1 << bits), repeat=2):
            total = sum(leakage[state] for state in bench.chain_states(a_word, b_word, ci, bits))
            if best is None or total > best[3]:
                best = (a_word, b_word, ci, total)
    return best


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_worst_chain_equals_exhaustive_search(seed):
    draw    = random.Random(seed)
    leakage = {state: draw.uniform(1, 20) for state in STATES}
    a_word, b_word, ci, total = bench.worst_chain(leakage, bits=5)
    assert total == pytest.approx(exhaustive(leakage, 5)[3], rel=1e-12)
    assert total == pytest.approx(sum(leakage[state] for state in bench.chain_states(a_word, b_word, ci, 5)))


@pytest.mark.parametrize("high, low, a_word, b_word, ci", [
    ((0, 1, 1), (1, 0, 1), 0x00, 0xff, 1),
    ((1, 0, 1), (0, 1, 1), 0xff, 0x00, 1),
    ((0, 0, 0), (1, 1, 1), 0x00, 0x00, 0),
    ((1, 1, 1), (0, 0, 0), 0xff, 0xff, 1),
], ids=["01c_over_10c", "10c_over_01c", "000_over_111", "111_over_000"])
def test_worst_chain_follows_the_larger_state(high, low, a_word, b_word, ci):
    leakage = dict.fromkeys(STATES, 1.0) | {high: 5.0, low: 4.0}
    assert bench.worst_chain(leakage) == (a_word, b_word, ci, 40.0)


def test_worst_chain_through_the_carry():
    """(1, 1, 0) leaks most, but sets the carry, so its best follower is the
    largest state with CIN high that clears it again."""
    leakage = dict.fromkeys(STATES, 1.0) | {(1, 1, 0): 9.0, (0, 0, 1): 3.0, (1, 1, 1): 2.0}
    a_word, b_word, ci, total = bench.worst_chain(leakage)
    assert bench.chain_states(a_word, b_word, ci) == [(1, 1, 0), (0, 0, 1)] * 4
    assert total == 48.0


@pytest.mark.parametrize("excess, fails", [(0.0009, False), (0.0011, True)])
def test_chosen_state_against_the_second_run(excess, fails):
    """The chosen all-ones chain sums to 40, the all-zeros one to 40 (1 + excess)."""
    leakage = dict.fromkeys(STATES, 1.0) | {(0, 0, 0): 5.0 * (1 + excess), (1, 1, 1): 5.0}
    if fails:
        with pytest.raises(bench.ChainLeakageError, match="below A 0 B 0 CI 0"):
            bench.confirm_worst(leakage, 0xff, 0xff, 1, "run")
    else:
        assert bench.confirm_worst(leakage, 0xff, 0xff, 1, "run") == pytest.approx(40.0)


def test_worst_chain_without_a_state():
    leakage = dict.fromkeys(STATES[:-1], 1.0)
    with pytest.raises(bench.ChainLeakageError, match=r"states \['111'\]"):
        bench.worst_chain(leakage)


# ----------------------------------------------------------------------------
# figures read from a run
# ----------------------------------------------------------------------------

def test_missing_raw_line():
    log = "raw_supply = 1.8\nraw_block_pwr = 1e-10\n"
    with pytest.raises(bench.ChainLeakageError, match="printed no raw_block_gnd"):
        bench.raw_values(log, ["raw_supply", "raw_block_pwr", "raw_block_gnd"], "run")


def test_garbled_raw_line():
    with pytest.raises(bench.ChainLeakageError, match="is no number"):
        bench.raw_values("raw_supply = 1.8V\n", ["raw_supply"], "run")


@pytest.mark.parametrize("ground, fails", [(94.9, True), (95.0, False), (105.0, False), (105.1, True)])
def test_ground_must_return_the_supply_current(ground, fails):
    values = {"raw_supply": 1.0, "raw_block_pwr": 100e-12, "raw_block_gnd": ground * 1e-12}
    if fails:
        with pytest.raises(bench.ChainLeakageError, match="into VGND"):
            bench.leakage_pw(values, "block", "run")
    else:
        assert bench.leakage_pw(values, "block", "run") == pytest.approx(100)


def test_negative_leakage():
    values = {"raw_supply": 1.0, "raw_block_pwr": -1e-12, "raw_block_gnd": -1e-12}
    with pytest.raises(bench.ChainLeakageError, match="draws -1 pW"):
        bench.leakage_pw(values, "block", "run")


@pytest.mark.parametrize("share, high, fails", [
    (0.101, False, True), (0.099, False, False), (0.899, True, True), (0.901, True, False)])
def test_level_limits(share, high, fails):
    values = {"raw_supply": 1.8, "raw_block_la_t_0": share * 1.8}
    if fails:
        with pytest.raises(bench.ChainLeakageError, match="la_t_0 settled at"):
            bench.check_level(values, "raw_block_la_t_0", high, "run")
    else:
        bench.check_level(values, "raw_block_la_t_0", high, "run")


def test_block_ports_must_be_the_blocks():
    ports = chain8_standin.PORTS[:-1] + ["CO_T[8]"]
    with pytest.raises(bench.ChainLeakageError, match=r"extra \['CO_T\[8\]'\], missing \['CO_T\[7\]'\]"):
        bench.block_nodes(ports)


def test_block_nodes_follow_the_port_order():
    nodes = dict(zip(chain8_standin.PORTS, bench.block_nodes(chain8_standin.PORTS)))
    assert nodes["RESET_B"] == "high" and nodes["ACK"] == "low" and nodes["A_T[3]"] == "low"
    assert nodes["VPWR"] == "pwr_block" and nodes["VGND"] == "gnd_block" and nodes["CO_F[5]"] == "co_f_5"


# ----------------------------------------------------------------------------
# command failures
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    need(*(EXTRACTED / f"{cell}.spice" for cell in CELLS))
    return chain8_standin.write(tmp_path_factory.mktemp("standin") / "standin.spice",
                                [EXTRACTED / f"{cell}.spice" for cell in CELLS])


def test_missing_kit_netlist(tmp_path, standin):
    code, figures, error = run_bench(tmp_path, "tt_025C_1v80", standin, kit=tmp_path / "absent.spice")
    assert code == 1 and not figures
    assert "absent.spice is missing; run signoff extract signoff/vudra_central.toml sky130_fd_sc_hd__fa_1" in error


def test_missing_block_netlist(tmp_path):
    need(KIT)
    code, figures, error = run_bench(tmp_path, "tt_025C_1v80", tmp_path / "absent.spice")
    assert code == 1 and not figures
    assert "vudra_chain8 netlist" in error and "absent.spice is missing" in error


def test_netlist_without_the_block(tmp_path):
    need(KIT)
    code, figures, error = run_bench(tmp_path, "tt_025C_1v80", KIT)
    assert code == 1 and not figures
    assert "holds no subcircuit vudra_chain8" in error


def test_failed_simulation(tmp_path, standin):
    need(KIT)
    broken = tmp_path / "broken_fa_1.spice"
    broken.write_text(KIT.read_text().replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_absent ", 1))
    code, figures, error = run_bench(tmp_path, "tt_025C_1v80", standin, kit=broken)
    assert code == 1 and not figures
    assert "ngspice" in error and "states.sp" in error


def broken_latch(folder):
    """A data latch fed from RESET_B closes with en and leaves spacer."""
    return chain8_standin.write(folder / "broken.spice", [EXTRACTED / f"{cell}.spice" for cell in CELLS],
                                lambda text: text.replace(".A(A_T[3]), .B(en)", ".A(RESET_B), .B(en)"))


# ----------------------------------------------------------------------------
# hand sum of the cells
# ----------------------------------------------------------------------------

FA_DECK = """* sky130_fd_sc_hd__fa_1 alone in each input state
vhigh vhigh 0 {vdd}
vlow vlow 0 0
vgnd vgnd 0 0
""" + "".join(f"""vpwr{a}{b}{c} pwr{a}{b}{c} 0 {{vdd}}
x{a}{b}{c} {'vhigh' if a else 'vlow'} {'vhigh' if b else 'vlow'} {'vhigh' if c else 'vlow'} vgnd vgnd pwr{a}{b}{c} pwr{a}{b}{c} co{a}{b}{c} s{a}{b}{c} sky130_fd_sc_hd__fa_1
""" for a, b, c in itertools.product((0, 1), repeat=3)) + """.csparam supply = {vdd}
.control
op
""" + "".join(f"""let fa{a}{b}{c} = -supply * i(vpwr{a}{b}{c}) * 1e12
print fa{a}{b}{c}
""" for a, b, c in itertools.product((0, 1), repeat=3)) + """.endc
.end
"""

# cells of vudra_chain8 with ACK low and every input in spacer: the latches
# hold low with A low and B (en) high
BLOCK_CELLS = (("vudra_inv_1",     "inv_1_pw",     {"A": 0, "Y": 1},                                      1),
               ("vudra_c2r_1",     "c2r_1_pw",     {"A": 0, "B": 1, "RESET_B": 1, "Y": 0},               34),
               ("vudra_drprop_1",  "drprop_1_pw",  dict.fromkeys(("A_F", "A_T", "B_F", "B_T", "P_F", "P_T"), 0), 8),
               ("vudra_drcarry_1", "drcarry_1_pw", dict.fromkeys(("A_F", "A_T", "CI_F", "CI_T", "P_F", "P_T",
                                                                 "CO_F", "CO_T"), 0), 8))


def fa_deck(corner):
    title, _, body = FA_DECK.partition("\n")
    return f"{title}\n{ngspice.header(corner)}.include {KIT}\n{body}"


def leakage_deck(corner):
    title, _, body = DECK.read_text().partition("\n")
    includes = "".join(f".include {EXTRACTED / cell}.spice\n" for cell in CELLS)
    return f"{title}\n{ngspice.header(corner)}{includes}{body}"


def block_hand_pw(log):
    """Sum of the cells of the block, each from the leakage bench in its spacer state."""
    total = 0.0
    for cell, figure, state, count in BLOCK_CELLS:
        listed = [levels for levels, _ in writer.entries(Cell(ROOT, cell))]
        total += count * ngspice.values(log, figure)[listed.index(state)]
    return total


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------

# The bench with a broken block runs here beside the others, because its
# operating point takes as long as a good one.
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    need(BLOCK, KIT, *(EXTRACTED / f"{cell}.spice" for cell in CELLS))
    folder = tmp_path_factory.mktemp("chain8_leakage")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {"bench":  pool.submit(run_bench, folder / "bench", CORNER, BLOCK),
                "broken": pool.submit(run_bench, folder / "broken", "tt_025C_1v80", broken_latch(folder)),
                "cells":  pool.submit(ngspice.run, folder / "cells", leakage_deck(CORNER)),
                "fa":     pool.submit(ngspice.run, folder / "fa", fa_deck(CORNER))}
        return {name: job.result() for name, job in jobs.items()}


def test_latch_out_of_spacer(runs):
    """The operating point may find any state of the broken block, so the
    net is not named."""
    code, figures, error = runs["broken"]
    assert code == 1 and not figures
    assert "settled at" in error and "of vdd, not low" in error


def test_ratio_matches_hand_sum(runs):
    code, figures, error = runs["bench"]
    assert code == 0, error

    block = block_hand_pw(runs["cells"])
    fa    = {state: ngspice.values(runs["fa"], f"fa{bench.state_name(state)}")[0] for state in STATES}
    word  = lambda name: int(figures[name])
    chain = sum(fa[state] for state in bench.chain_states(word("worst_a"), word("worst_b"), word("worst_ci")))
    hand  = block / chain
    print(f"{CORNER}: block {figures['block_pw']:.4g} pW (hand {block:.4g}), fa_1 chain "
          f"{figures['fa1_chain_pw']:.4g} pW (hand {chain:.4g}), ratio {figures['ratio']:.4g} (hand {hand:.4g})")
    assert figures["ratio"] == pytest.approx(figures["block_pw"] / figures["fa1_chain_pw"], rel=1e-5)
    assert abs(figures["ratio"] - hand) <= HAND * hand


def test_worst_state_is_the_exhaustive_one(runs):
    """Every one of the 2^17 chain states, summed from the plain runs of one cell."""
    code, figures, error = runs["bench"]
    assert code == 0, error
    fa   = {state: ngspice.values(runs["fa"], f"fa{bench.state_name(state)}")[0] for state in STATES}
    best = exhaustive(fa, 8)
    chosen = bench.chain_states(int(figures["worst_a"]), int(figures["worst_b"]), int(figures["worst_ci"]))
    print(f"{CORNER}: exhaustive A {best[0]} B {best[1]} CI {best[2]} {best[3]:.4g} pW, "
          f"bench A {figures['worst_a']:g} B {figures['worst_b']:g} CI {figures['worst_ci']:g}")
    assert sum(fa[state] for state in chosen) == pytest.approx(best[3], rel=1e-9)
    assert figures["fa1_sum_pw"] == pytest.approx(best[3], rel=0.01)
