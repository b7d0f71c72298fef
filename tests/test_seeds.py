import json

import pytest

from sildual import seeds

CALIBRATION = {name: False for name in ("s0", "s1", "u0", "u1", "l0", "l1")}


def pair(code, **flags):
    found = {"fail": False, "phase": False, "timed_out": False, "retried": False, "search_valid": True,
             "calibration": dict(CALIBRATION)}
    for name, value in flags.items():
        if name in CALIBRATION:
            found["calibration"][name] = value
        else:
            found[name] = value
    return {"trims": {}, "ref_code": 16, "phase_code": code, "flags": found, "state": 5}


def result(words, pairs):
    return {"word_clocks": words, "pairs": pairs, "trace": [], "violations": []}


def test_record_of_a_clean_run():
    row = seeds.record("slow", 3, result(2765, [pair(30 + k) for k in range(8)]), "case.json 0123")
    assert row["word_clocks"] == "2765"
    assert row["status"] == "mission"
    assert row["phase_codes"] == "30 31 32 33 34 35 36 37"
    assert all(row[f"{flag}_pairs"] == "" for flag in seeds.FLAGS)
    assert (row["corner"], row["noise_seed"], row["case"]) == ("slow", 3, "case.json 0123")


def test_record_names_each_flagged_pair_in_order():
    pairs = [pair(36) for _ in range(8)]
    pairs[2] = pair(36, retried=True)
    pairs[6] = pair(40, fail=True, phase=True, retried=True)
    pairs[1] = pair(36, u1=True)
    row = seeds.record("fast", 4, result(None, pairs), "c")
    assert row["word_clocks"] == ""
    assert row["status"] == "pairs failed"
    assert row["fail_pairs"] == "6"
    assert row["phase_pairs"] == "6"
    assert row["retried_pairs"] == "2 6"
    assert row["calibration_pairs"] == "1"
    assert row["timed_out_pairs"] == ""


def test_record_of_a_run_that_never_reached_mission_without_a_flag():
    row = seeds.record("typical", 1, result(None, [pair(36) for _ in range(8)]), "c")
    assert row["status"].startswith("not in mission")


@pytest.mark.parametrize("broken, reason", [
    (lambda r: r.pop("word_clocks"), "without 'word_clocks'"),
    (lambda r: r["pairs"].pop(), "7 pairs"),
    (lambda r: r["pairs"][3]["flags"].pop("retried"), "without 'retried'"),
    (lambda r: r["pairs"][3]["flags"].update(fail="yes"), "flag fail"),
    (lambda r: r["pairs"][0].update(phase_code=None), "phase codes"),
    (lambda r: r.update(word_clocks="2163"), "word clocks"),
    (lambda r: r.update(word_clocks=0), "word clocks"),
])
def test_garbled_results_fail(broken, reason):
    found = result(2163, [pair(36) for _ in range(8)])
    broken(found)
    with pytest.raises(seeds.SeedError, match=reason):
        seeds.record("typical", 1, found, "c")


def write_case(path, corner):
    path.write_text(json.dumps({"corner": corner, "pairs": [{}] * 8}))
    return path


def test_cases_from_a_folder_or_three_files_in_any_order(tmp_path):
    for corner in seeds.CORNERS:
        write_case(tmp_path / f"training_{corner}.json", corner)
    assert seeds.case_files([tmp_path]) == {corner: tmp_path / f"training_{corner}.json" for corner in seeds.CORNERS}
    files = [write_case(tmp_path / f"{name}.json", corner) for name, corner in (("x", "fast"), ("y", "typical"), ("z", "slow"))]
    assert seeds.case_files(files) == {"fast": files[0], "typical": files[1], "slow": files[2]}


def test_cases_missing_repeated_or_garbled_fail(tmp_path):
    write_case(tmp_path / "training_typical.json", "typical")
    write_case(tmp_path / "training_slow.json", "slow")
    with pytest.raises(seeds.SeedError, match="no case"):
        seeds.case_files([tmp_path])
    twice = [write_case(tmp_path / f"{k}.json", "slow") for k in range(3)]
    with pytest.raises(seeds.SeedError, match="not one of the corners"):
        seeds.case_files(twice)
    (tmp_path / "training_fast.json").write_text("{")
    with pytest.raises(seeds.SeedError, match="garbled"):
        seeds.case_files([tmp_path])
    with pytest.raises(seeds.SeedError, match="3 case files"):
        seeds.case_files(twice[:2])
