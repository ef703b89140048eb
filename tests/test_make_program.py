# ------------------------------------------------------------------------------
# test_make_program.py  request programs to the driver's ROM
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("make_program", ROOT / "benches" / "cosim" / "make_program.py")
make_program = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_program)


def program(tmp_path, name, text):
    (tmp_path / f"{name}.txt").write_text(text)
    return tmp_path


def test_bank_address_fits_the_bank_only(tmp_path):
    folder = program(tmp_path, "bank", "W D4 F\nR D4\n")
    rom, starts = make_program.build_rom(folder, ("bank",), 0x100)
    assert [word for word, _ in rom[:2]] == [(1 << 20) | (0xD4 << 12) | (0xF << 8), (2 << 20) | (0xD4 << 12)]
    assert starts == [0, 3, 4, 5]
    with pytest.raises(make_program.ProgramError, match="out of range"):
        make_program.build_rom(folder, ("bank",), 0x40)


def test_macro_programs_keep_their_select_codes():
    rom, starts = make_program.build_rom(ROOT / "benches" / "cosim" / "programs")
    texts = [text for _, text in rom]
    for code, name in enumerate(make_program.PROGRAMS):
        assert texts[starts[code]].startswith(f"{name}: ")


def test_rom_words_are_22_bits(tmp_path):
    folder = program(tmp_path, "bank", "W FF F\nI 255\n")
    rom, starts = make_program.build_rom(folder, ("bank",), 0x100)
    text = make_program.render(rom, starts, "test", ("bank",))
    assert "localparam logic [21:0] PROGRAM_ROM" in text
    assert "22'h1FFF00" in text
    assert max(word for word, _ in rom) < 1 << make_program.WORD_BITS


def test_missing_and_extra_programs_fail(tmp_path):
    folder = program(tmp_path, "bank", "R 00\n")
    with pytest.raises(make_program.ProgramError, match="missing"):
        make_program.build_rom(folder, ("bank", "other"), 0x100)
    with pytest.raises(make_program.ProgramError, match="without a select code"):
        make_program.build_rom(folder, ("other",), 0x100)
    with pytest.raises(make_program.ProgramError, match="between 1 and"):
        make_program.build_rom(folder, (), 0x100)
