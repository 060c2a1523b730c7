import gen_benches
import gen_macro
from conftest import ROOT


def test_generated_benches_match_their_generator():
    for name, lines in gen_benches.benches().items():
        print(f"comparing benches/{name}.sp with its generator")
        assert (ROOT / "benches" / f"{name}.sp").read_text() == "\n".join(lines) + "\n"


def test_generated_top_level_matches_its_generator():
    assert (ROOT / "macro" / "sram16x16.sp").read_text() == gen_macro.netlist()


def test_top_level_has_one_column_per_bit_and_no_multiplier():
    text = gen_macro.netlist()
    assert sum(line.startswith("xcol") for line in text.splitlines()) == 16
    assert " m=" not in text
