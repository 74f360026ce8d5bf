"""The committed operating point guesses are the output of their generator"""

from pathlib import Path

from benches import guesses

ROOT = Path(__file__).resolve().parents[1]


def test_committed_files_match_the_generator():
    for name, text in guesses.decks().items():
        assert (ROOT / "benches" / name).read_text() == text, f"benches/{name} is stale: run make guesses"


def test_no_guess_depends_on_the_code():
    for node in guesses.NODES + guesses.LADDER_NODES:
        leaf = node.rpartition(".")[2]
        assert not (leaf[:2] in ("dp", "dn") or leaf.startswith("code") or leaf in [f"d{bit}" for bit in range(8)]), node


def test_every_guess_is_set_and_taken():
    for nodes, text in ((guesses.NODES, guesses.deck()), (guesses.LADDER_NODES, guesses.deck(guesses.LADDER_NODES))):
        for node in nodes:
            name = guesses.parameter(node)
            assert f"v({node})={{{name}}}" in text
            assert f"alterparam {name} = $&guess" in text
