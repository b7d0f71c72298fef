import pytest

from sildual import measure, phasetrim


def write(path, delays, codes=None):
    codes = range(len(delays)) if codes is None else codes
    path.write_text("".join(f" {code:.14e}\t {delay:.14e}\n" for code, delay in zip(codes, delays)))
    return path


def test_table_is_taken_about_the_mid_code(tmp_path):
    delays = [40.0 + 2.0 * code + 0.01 * code * code for code in range(64)]
    table = phasetrim.read_table(write(tmp_path / "table.txt", delays))
    assert len(table) == 64
    assert table[32] == 0
    assert table[0] == pytest.approx(-(64.0 + 10.24))
    assert table[63] == pytest.approx(62.0 + 0.01 * (63 * 63 - 32 * 32))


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
mid_delay_ps = 155.27
"""


def test_figures_are_read_from_the_log():
    found = phasetrim.figures("Note: no compatibility mode\n" + LOG)
    assert found == {"step_ps": 2.24, "range_low_ps": 60.1, "range_high_ps": 52.7, "range_ps": 52.7,
                     "monotonic_ok": 1.0, "mid_delay_ps": 155.27}


@pytest.mark.parametrize("log", [LOG.replace("step_ps = 2.24\n", ""), LOG + "step_ps = 2.5\n",
                                 LOG.replace("= 52.7\nmono", "= nan\nmono"), LOG.replace("1\n", "one\n"),
                                 "clktrim: a delay measure found no edge\n"])
def test_missing_doubled_or_garbled_figures_fail(log):
    with pytest.raises(measure.MeasureError):
        phasetrim.figures(log)
