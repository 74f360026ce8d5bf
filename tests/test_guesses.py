"""The committed operating point guesses are the output of their generator"""

from pathlib import Path

from benches import guesses

ROOT = Path(__file__).resolve().parents[1]


def generator():
    return guesses


def test_committed_files_match_the_generator():
    for name, text in generator().decks().items():
        assert (ROOT / "benches" / name).read_text() == text, f"benches/{name} is stale: run make guesses"


def test_no_guess_depends_on_the_code():
    module = generator()
    for node in module.NODES + module.LADDER_NODES:
        leaf = node.rpartition(".")[2]
        assert not (leaf[:2] in ("dp", "dn") or leaf.startswith("code") or leaf in [f"d{bit}" for bit in range(8)]), node


def test_every_guess_is_set_and_taken():
    module = generator()
    for nodes, text in ((module.NODES, module.deck()), (module.LADDER_NODES, module.deck(module.LADDER_NODES))):
        for node in nodes:
            name = module.parameter(node)
            assert f"v({node})={{{name}}}" in text
            assert f"alterparam {name} = $&guess" in text
