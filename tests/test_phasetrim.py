import pytest

import re
from pathlib import Path

from sildual import measure, model, modelbench, phasetrim

ROOT = Path(__file__).resolve().parent.parent


def write(path, delays, codes=None):
    codes = range(len(delays)) if codes is None else codes
    path.write_text("".join(f" {code:.14e}\t {delay:.14e}\n" for code, delay in zip(codes, delays)))
    return path


def test_table_is_taken_about_the_rest_code(tmp_path, monkeypatch):
    monkeypatch.setattr(phasetrim, "REST", 32)
    delays = [40.0 + 2.0 * code + 0.01 * code * code for code in range(64)]
    table = phasetrim.read_table(write(tmp_path / "table.txt", delays))
    assert len(table) == 64
    assert table[32] == 0
    assert table[0] == pytest.approx(-(64.0 + 10.24))
    assert table[63] == pytest.approx(62.0 + 0.01 * (63 * 63 - 32 * 32))
    monkeypatch.setattr(phasetrim, "REST", 28)
    table = phasetrim.read_table(write(tmp_path / "table.txt", delays))
    assert table[28] == 0 and table[32] == pytest.approx(8.0 + 0.01 * (32 * 32 - 28 * 28))


def test_rest_code_from_the_package(tmp_path):
    path = tmp_path / "pkg.sv"
    path.write_text("package p;\n  // PHASE_REST was 6'd32\n  localparam logic [5:0] PHASE_REST = 6'd28;\nendpackage\n")
    assert model.rest_code(path) == 28
    for text in ("localparam logic [5:0] PHASE_REST = 6'd28;\nlocalparam logic [5:0] PHASE_REST = 6'd30;",
                 "localparam logic [5:0] PHASE_REST = 6'h1c;", "localparam logic [5:0] PHASE_REST = 6'd0;", ""):
        path.write_text(f"package p;\n{text}\nendpackage\n")
        with pytest.raises(model.ModelError):
            model.rest_code(path)
    with pytest.raises(model.ModelError):
        model.rest_code(tmp_path / "missing.sv")


def code_of(levels, high):
    assert all(level in (high, "0", "vss") for level in levels)
    return sum(1 << bit for bit, level in enumerate(levels) if level == high)


def test_every_trim_copy_rests_at_the_package_code():
    rest = model.rest_code(ROOT / "rtl/sildual_pkg.sv")
    assert phasetrim.REST == modelbench.REST_CODE == rest
    # clktrim's ports: vdd vss in inb out outb p0..p5
    (line,) = [line for line in (ROOT / "circuits/tx.sp").read_text().splitlines() if line.endswith(" clktrim")]
    assert code_of(line.split()[7:13], "vdd") == rest
    clocks = [line.split() for line in (ROOT / "benches/clocks.sp").read_text().splitlines() if line.endswith(" clktrim")]
    assert len(clocks) == 2 and all(code_of(words[7:13], words[1]) == rest for words in clocks)
    assert code_of(phasetrim.code_ports(rest, "vdd"), "vdd") == rest
    bench = (ROOT / "benches/clktrim.sp").read_text()
    assert re.findall(r"delays\[(\d+)\]", bench).count(str(rest)) == 3
    assert set(re.findall(r"delays\[(\d+)\]", bench)) == {"0", "63", str(rest)}


def test_short_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="63 rows"):
        phasetrim.read_table(write(tmp_path / "table.txt", [40.0 + code for code in range(63)]))


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        phasetrim.read_table(tmp_path / "table.txt")


def test_garbled_table_fails(tmp_path):
    path = write(tmp_path / "table.txt", [40.0 + code for code in range(64)])
    lines = path.read_text().splitlines()
    lines[10] = " 1.0e+01\t 5x.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="row 11"):
        phasetrim.read_table(path)


def test_codes_out_of_order_fail(tmp_path):
    codes = list(range(64))
    codes[5], codes[6] = codes[6], codes[5]
    with pytest.raises(measure.MeasureError, match="code 6, expected 5"):
        phasetrim.read_table(write(tmp_path / "table.txt", [40.0 + code for code in range(64)], codes))


def test_falling_delay_fails_in_either_half(tmp_path):
    for code in (20, 45):
        delays = [40.0 + 2.0 * k for k in range(64)]
        delays[code] = delays[code - 1] - 0.5
        with pytest.raises(measure.MeasureError, match=f"to code {code} "):
            phasetrim.read_table(write(tmp_path / "table.txt", delays))


def test_deck_needs_the_corner_files(tmp_path):
    with pytest.raises(measure.MeasureError, match="SIGNOFF_NETLIST"):
        phasetrim.deck_text({"SIGNOFF_HEADER": str(write(tmp_path / "header.sp", []))})


LOG = """step_ps = 2.24
range_low_ps = 60.1
range_high_ps = 52.7
range_ps = 52.7
monotonic_ok = 1
rest_delay_ps = 155.27
"""


def test_figures_are_read_from_the_log():
    found = phasetrim.figures("Note: no compatibility mode\n" + LOG)
    assert found == {"step_ps": 2.24, "range_low_ps": 60.1, "range_high_ps": 52.7, "range_ps": 52.7,
                     "monotonic_ok": 1.0, "rest_delay_ps": 155.27}


@pytest.mark.parametrize("log", [LOG.replace("step_ps = 2.24\n", ""), LOG + "step_ps = 2.5\n",
                                 LOG.replace("= 52.7\nmono", "= nan\nmono"), LOG.replace("1\n", "one\n"),
                                 "clktrim: a delay measure found no edge\n"])
def test_missing_doubled_or_garbled_figures_fail(log):
    with pytest.raises(measure.MeasureError):
        phasetrim.figures(log)
