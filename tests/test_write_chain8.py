# ----------------------------------------------------------------------------
# test_write_chain8.py    operand deck of vudra_chain8
# ----------------------------------------------------------------------------

import re

import pytest

import ngspice
import scripts

ROOT = ngspice.ROOT
DECK = ROOT / "benches" / "chain8.sp"
BITS = 8
SKEW = 2.0
RAMP = 0.2


writer = scripts.load("benches/write_chain8.py")


def sum_carries(a, b, ci):
    """Carry out of each bit, from the sum of the low bits."""
    return [((a % (2 << bit)) + (b % (2 << bit)) + ci) >> (bit + 1) for bit in range(BITS)]


def longest_run(a, b, ci):
    """Most carry gates that one carry of 1 passes through.

    A run starts where a bit generates (or CI enters a propagating bit 0)
    and grows by one for each propagating bit above it."""
    longest = run = 0
    carry = ci
    for bit in range(BITS):
        x, y = (a >> bit) & 1, (b >> bit) & 1
        if x and y:
            run = 1
        elif x ^ y and carry:
            run += 1
        else:
            run = 0
        carry = int(bool(x and y or (x ^ y) and carry))
        longest = max(longest, run)
    return longest


# ----------------------------------------------------------------------------
# committed deck as text
# ----------------------------------------------------------------------------

def joined(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def sources(text):
    """Edges of every PWL source as (time in ns, rising), by node."""
    found = {}
    for line in joined(text):
        match = re.match(r"^v(\w+) (\w+) 0 pwl\((.*)\)$", line)
        if not match:
            continue
        words = match.group(3).split()
        points = list(zip(words[0::2], words[1::2]))
        edges = []
        for (time, level), (after, next_level) in zip(points, points[1:]):
            if level != next_level:
                start = float(time.rstrip("n"))
                assert float(after.rstrip("n")) == pytest.approx(start + RAMP), line
                edges.append((start, next_level == "{vdd}"))
        found[match.group(2)] = edges
    return found


def schedule(text):
    lines = [line for line in joined(text) if line.startswith('echo "chain8 operand')]
    entries = []
    for line in lines:
        words = re.match(r'^echo "(.*)"$', line).group(1).split()
        entry = dict(zip(words[3::2], words[4::2]))
        entry["latency"] = words[-1] == "latency"
        entries.append(entry)
    return entries


@pytest.fixture(scope="module")
def deck():
    return DECK.read_text()


def test_committed_deck_is_fresh(deck):
    assert deck == writer.write(), f"{DECK.name} differs from a fresh write; run make benches and copy it"


def test_title_names_writer(deck):
    assert deck.splitlines()[0].startswith("* chain8: written by benches/write_chain8.py")


def test_carry_lengths(deck):
    lengths = {longest_run(int(entry["a"], 16), int(entry["b"], 16), int(entry["ci"]))
               for entry in schedule(deck)}
    assert lengths >= set(range(BITS + 1))


def test_longest_run_examples():
    assert [longest_run(*operand) for operand in [(0x00, 0x00, 0), (0x01, 0x01, 0), (0xFF, 0x00, 1),
                                                  (0x00, 0x00, 1), (0xFF, 0xFF, 1), (0x03, 0x01, 0)]] \
        == [0, 1, 8, 0, 1, 2]


def test_carries_equal_sum(deck):
    entries = schedule(deck)
    assert len(entries) == len(writer.OPERANDS)
    for entry, operand in zip(entries, writer.OPERANDS):
        a, b, ci = int(entry["a"], 16), int(entry["b"], 16), int(entry["ci"])
        assert (a, b, ci) == operand
        carries = sum(bit << place for place, bit in enumerate(sum_carries(a, b, ci)))
        assert int(entry["carries"], 16) == carries, entry
        assert writer.carries(a, b, ci) == sum_carries(a, b, ci)


def test_ripple_and_sum_agree_everywhere():
    for a in range(0, 256, 7):
        for b in range(0, 256, 11):
            for ci in (0, 1):
                assert writer.carries(a, b, ci) == sum_carries(a, b, ci)


def test_skew_and_edges(deck):
    """Each operand raises one rail of each input pair within the skew and
    drops it within the skew after its return, and the echoed edges are
    the latest crossings."""
    edges = sources(deck)
    inputs = [f"{word}_{sense}_{bit}" for word in ("a", "b") for sense in ("t", "f") for bit in range(BITS)]
    inputs += ["ci_t", "ci_f"]
    for entry in schedule(deck):
        start = float(entry["start"])
        a, b, ci = int(entry["a"], 16), int(entry["b"], 16), int(entry["ci"])
        rises, falls = {}, {}
        for node in inputs:
            for time, rising in edges[node]:
                if start <= time < start + writer.PERIOD:
                    (rises if rising else falls)[node] = time
        expected = [f"a_{'t' if a >> bit & 1 else 'f'}_{bit}" for bit in range(BITS)]
        expected += [f"b_{'t' if b >> bit & 1 else 'f'}_{bit}" for bit in range(BITS)]
        expected += ["ci_t" if ci else "ci_f"]
        assert sorted(rises) == sorted(falls) == sorted(expected), entry
        for time in rises.values():
            assert 0 <= time - start <= SKEW
        for time in falls.values():
            assert 0 <= time - start - writer.RETURN <= SKEW
        assert float(entry["valid"]) == pytest.approx(max(rises.values()) + RAMP / 2)
        assert float(entry["spacer"]) == pytest.approx(max(falls.values()) + RAMP / 2)
        assert float(entry["valid"]) + writer.DEADLINE < float(entry["ack"]) + RAMP / 2
        assert float(entry["spacer"]) + writer.DEADLINE < float(entry["release"]) + RAMP / 2


def test_acknowledge_brackets_operands(deck):
    edges = sources(deck)["ack"]
    entries = schedule(deck)
    assert edges == [edge for entry in entries
                     for edge in ((float(entry["ack"]), True), (float(entry["release"]), False))]
    assert sources(deck)["reset_b"] == [(writer.RESET_UP, True)]
    assert writer.RESET_UP + RAMP < float(entries[0]["start"])


def test_latency_operand(deck):
    edges = sources(deck)
    chosen = [entry for entry in schedule(deck) if entry["latency"]]
    assert len(chosen) == 1
    entry = chosen[0]
    assert (entry["a"], entry["b"], entry["ci"], entry["carries"]) == ("ff", "00", "1", "ff")
    start = float(entry["start"])
    ci = [time for time, rising in edges["ci_t"] if rising and start <= time < start + writer.PERIOD]
    others = [time for node, found in edges.items() if node[:2] in ("a_", "b_")
              for time, rising in found if rising and start <= time < start + writer.PERIOD]
    assert ci == [start + SKEW] and max(others) < ci[0]


def test_loads_and_columns(deck):
    lines = joined(deck)
    loads = {line.split()[1] for line in lines if re.match(r"^cco_[tf]_\d \S+ 0 5f$", line)}
    assert loads == {f"co_{sense}_{bit}" for sense in ("t", "f") for bit in range(BITS)}
    written = next(line for line in lines if line.startswith("wrdata ")).split()[2:]
    names = {re.sub(r"^v\((.*)\)$", r"\1", word) for word in written}
    for word in ("a", "b", "la", "lb", "p", "co"):
        for sense in ("t", "f"):
            assert {f"{word}_{sense}_{bit}" for bit in range(BITS)} <= names
    assert {"ci_t", "ci_f", "lci_t", "lci_f", "vpwr"} <= names


def test_operand_out_of_range():
    with pytest.raises(writer.ChainError, match="out of range"):
        writer.write(operands=[(0x100, 0, 0)], latency=0)
