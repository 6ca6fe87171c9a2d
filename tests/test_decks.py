"""Decks: the kit through $PDK_ROOT, and the root start-up file in the sign-off's mode."""
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = sorted([*ROOT.glob("benches/*.sp"), *ROOT.glob("benches/include/*.spice"),
                *ROOT.glob("tables/*.sp")])


def kit_paths(text):
    """Every path in a .lib or .include line that names the kit's libs.tech."""
    return re.findall(r"(?im)^[^*\n]*\.(?:lib|include)\s+\"?([^\s\"]*libs\.tech[^\s\"]*)", text)


def test_decks_found():
    assert len(DECKS) > 10


def test_every_kit_path_starts_at_pdk_root():
    bad = [(d.name, p) for d in DECKS for p in kit_paths(d.read_text())
           if not p.startswith("$PDK_ROOT/") and not p.startswith("\\$PDK_ROOT/")]
    assert bad == []


def test_kit_path_finder():
    assert kit_paths(".lib /x/sky130A/libs.tech/combined/sky130.lib.spice tt\n") == \
        ["/x/sky130A/libs.tech/combined/sky130.lib.spice"]
    assert kit_paths("* .lib /x/libs.tech/a tt\n") == []


def test_spiceinit_sets_the_sign_off_mode():
    lines = (ROOT / ".spiceinit").read_text().splitlines()
    for want in ("set ngbehavior=hsa", "set num_threads=1", "set ng_nomodcheck", "set norefvalue"):
        assert want in lines
