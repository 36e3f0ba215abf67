import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def subcircuit(path, name):
    """Instance lines of one subcircuit, keyed by instance name, comments dropped."""
    text = (ROOT / path).read_text()
    body = re.search(rf"^\.subckt {name} .*?$(.*?)^\.ends", text, re.M | re.S)
    assert body, f"{path} has no subcircuit {name}"
    lines = [line.split(";")[0].split() for line in body[1].splitlines()]
    return {words[0].upper(): words[1:] for words in lines if words and words[0][0] in "Xx"}


def sizes(words):
    return sorted(word for word in words if "=" in word)


def test_plain_mirror_shares_the_linearizer_resistors():
    linearizer = subcircuit("design/pa_linearizer.sp", "pa_linearizer")
    plain = subcircuit("benches/compression.sp", "plain_mirror")
    for name in ("XR1", "XR2", "XCX", "XRB1"):
        assert sizes(plain[name]) == sizes(linearizer[name]), f"{name} of the plain mirror differs from pa_linearizer"


def test_both_copies_drive_the_same_match():
    shell = subcircuit("design/scoutpa.sp", "pa_shell")
    deck = (ROOT / "benches/compression.sp").read_text()
    assert any(words[-1] == "pa_match" for words in shell.values())
    assert re.search(r"^XMATCHPLAIN .* pa_match\s*$", deck, re.M)
