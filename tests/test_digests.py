# ----------------------------------------------------------------------------
# test_digests.py    input digests of the generated documents
# ----------------------------------------------------------------------------

import hashlib

import pytest

import scripts

digests = scripts.load("tools/digests.py")

FIRST  = "0" * 64
SECOND = "ab" * 32


def document(tmp_path, lines):
    path = tmp_path / "table.rst"
    path.write_text("\n".join([".. written by a generator, do not edit", *lines, "", "Title", "=====", ""]))
    return path


# ----------------------------------------------------------------------------
# digests of files and decks
# ----------------------------------------------------------------------------

def test_file_digest(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A Y\n.ends\n")
    assert digests.of_file(path) == hashlib.sha256(b".subckt cell A Y\n.ends\n").hexdigest()


def test_missing_file(tmp_path):
    with pytest.raises(digests.DigestError, match="cannot read .*absent.spice"):
        digests.of_file(tmp_path / "absent.spice")


def clone(folder, netlist):
    (folder / "build").mkdir(parents=True)
    (folder / "build" / "cell.spice").write_text(netlist)
    return f"* deck\n.include {folder / 'build' / 'cell.spice'}\n.end\n"


def test_deck_digest_leaves_out_the_clone_location(tmp_path):
    first, second = tmp_path / "one", tmp_path / "two"
    assert digests.of_deck(clone(first, "X1 a b c d nfet\n"), first) == \
           digests.of_deck(clone(second, "X1 a b c d nfet\n"), second)


def test_deck_digest_follows_an_included_file(tmp_path):
    first, second = tmp_path / "one", tmp_path / "two"
    assert digests.of_deck(clone(first, "X1 a b c d nfet\n"), first) != \
           digests.of_deck(clone(second, "X1 a b c d pfet\n"), second)


def test_deck_digest_keeps_outside_paths(tmp_path):
    deck = "* deck\n.include /opt/models/{}.spice\n.end\n"
    assert digests.of_deck(deck.format("tt"), tmp_path) != digests.of_deck(deck.format("ss"), tmp_path)
    assert digests.of_deck(deck.format("tt"), tmp_path) == digests.of_text(deck.format("tt"))


def test_deck_with_a_missing_include(tmp_path):
    with pytest.raises(digests.DigestError, match="cannot read .*absent.spice"):
        digests.of_deck(f"* deck\n.include {tmp_path / 'absent.spice'}\n", tmp_path)


# ----------------------------------------------------------------------------
# record
# ----------------------------------------------------------------------------

def test_record_reads_back(tmp_path):
    entries = [("build/extracted/cell.spice", FIRST), ("deck tt_025C_1v80.transient", SECOND)]
    path    = document(tmp_path, digests.block(entries))
    assert digests.read(path) == dict(entries)
    digests.check(path, entries)


def test_record_of_nothing():
    with pytest.raises(digests.DigestError, match="no inputs to record"):
        digests.block([])


def test_record_ends_at_the_first_plain_line(tmp_path):
    path = document(tmp_path, [digests.HEADING, f"   cell.spice  {FIRST}", "", f"   other.spice  {SECOND}"])
    assert digests.read(path) == {"cell.spice": FIRST}


@pytest.mark.parametrize("lines, message", [
    ([],                                                         "holds 0 '.. inputs \\(sha256\\)' blocks"),
    ([digests.HEADING, f"   a  {FIRST}", digests.HEADING],       "holds 2 '.. inputs \\(sha256\\)' blocks"),
    ([digests.HEADING],                                          "records no inputs"),
    ([digests.HEADING, f"   a  {FIRST[:-1]}"],                   "line 3: cannot read 'a  0{63}'"),
    ([digests.HEADING, f"   a  {FIRST.upper()[:-1]}G"],          "line 3: cannot read"),
    ([digests.HEADING, f"   {FIRST}"],                           "line 3: cannot read"),
    ([digests.HEADING, f"   a  {FIRST}", f"   a  {SECOND}"],     "line 4: a is recorded twice"),
], ids=["no_block", "two_blocks", "empty", "short", "not_hex", "no_label", "twice"])
def test_garbled_record(tmp_path, lines, message):
    with pytest.raises(digests.DigestError, match=message):
        digests.read(document(tmp_path, lines))


def test_missing_document(tmp_path):
    with pytest.raises(digests.DigestError, match="cannot read .*absent.rst"):
        digests.read(tmp_path / "absent.rst")


# ----------------------------------------------------------------------------
# comparison with the current inputs
# ----------------------------------------------------------------------------

RECORDED = [("cell.spice", FIRST), ("deck tt", SECOND)]


@pytest.mark.parametrize("current, message", [
    ([("cell.spice", SECOND), ("deck tt", SECOND)],                    "cell.spice has changed"),
    ([("cell.spice", FIRST), ("deck tt", FIRST)],                      "deck tt has changed"),
    ([("cell.spice", FIRST)],                                          "deck tt is recorded but no longer read"),
    ([("cell.spice", FIRST), ("deck tt", SECOND), ("deck ss", FIRST)], "deck ss is not recorded"),
], ids=["netlist", "deck", "dropped", "added"])
def test_other_inputs_fail(tmp_path, current, message):
    path = document(tmp_path, digests.block(RECORDED))
    with pytest.raises(digests.DigestError, match=f"was written from other inputs: {message}"):
        digests.check(path, current)


def test_inputs_in_another_order_pass(tmp_path):
    digests.check(document(tmp_path, digests.block(RECORDED)), list(reversed(RECORDED)))
