import numpy as np
import pytest

from measure import function_codes, waves


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows) + "\n")


def converter_table(path, results, vdd=1.8, trimmed_from=0.0):
    """A wave table with one sample and one valid pulse per 400 us frame."""
    time = np.arange(0, 400e-6 * len(results), 0.1e-6)
    columns = {"time": time}
    frame = np.floor(time / 400e-6).astype(int)
    inside = time - frame * 400e-6
    smp = (inside > 140e-6) & (inside < 155e-6)
    valid = (inside > 300e-6) & (inside < 302.5e-6)
    sample = np.array([results[index][0] for index in frame])
    columns["v(valid)"] = vdd * valid
    columns["v(smp)"] = vdd * smp
    columns["v(trimmed)"] = vdd * (time >= trimmed_from)
    columns["v(sign)"] = vdd * np.array([results[index][1] for index in frame])
    for bit in range(7):
        columns[f"v(code{bit})"] = vdd * np.array([(results[index][2] >> bit) & 1 for index in frame])
    for bit in range(4):
        columns[f"v(trim{bit})"] = vdd * (bit == 3) * np.ones_like(time)
    columns["v(cm)"] = 0.5 * np.ones_like(time)
    columns["v(vin)"] = 0.5 + sample
    write_table(path, columns)


def test_ideal_code_follows_the_log_law():
    assert function_codes.ideal_code(1e-3) == 74
    assert function_codes.ideal_code(-1e-3) == 74
    assert function_codes.ideal_code(50e-3) == 11
    assert function_codes.ideal_code(0.2e-3) == 96
    assert function_codes.ideal_code(0.15) == 0


def test_error_counts_a_wrong_sign_across_zero():
    assert function_codes.error_counts(1e-3, True, 74) == 0
    assert function_codes.error_counts(1e-3, True, 72) == 2
    assert function_codes.error_counts(1e-3, False, 74) == 148
    assert function_codes.error_counts(-80e-3, False, 4) == 0


def test_an_undecided_sample_reads_sign_zero_and_96_whatever_its_sign():
    assert function_codes.error_counts(0.12e-3, False, 96) == 0
    assert function_codes.error_counts(-0.12e-3, False, 96) == 0
    assert function_codes.error_counts(0.12e-3, False, 90) == 6
    # a false crossing of the high comparator halfway through the growth
    assert function_codes.error_counts(0.12e-3, True, 47) == 143
    assert function_codes.error_counts(-0.12e-3, True, 96) == 192


def test_conversions_decode_bits_and_samples(tmp_path):
    path = tmp_path / "wave.txt"
    converter_table(path, [(1e-3, 1, 74), (-1e-3, 0, 70), (80e-3, 1, 4), (-80e-3, 0, 3)])
    found = function_codes.conversions(waves.read_table(path), 1.8)
    assert [(round(sample * 1e3, 3), sign, code) for sample, sign, code, _ in found] == [
        (1.0, True, 74), (-1.0, False, 70), (80.0, True, 4), (-80.0, False, 3)]
    errors = [function_codes.error_counts(sample, sign, code) for sample, sign, code, _ in found]
    assert max(errors) == 4
    assert errors.index(max(errors)) == 1


def test_worst_error_does_not_depend_on_order(tmp_path):
    first, second = tmp_path / "a.txt", tmp_path / "b.txt"
    converter_table(first, [(1e-3, 1, 69), (-1e-3, 0, 74)])
    converter_table(second, [(-1e-3, 0, 74), (1e-3, 1, 69)])
    for path in (first, second):
        found = function_codes.conversions(waves.read_table(path), 1.8)
        assert max(function_codes.error_counts(s, sign, c) for s, sign, c, _ in found) == 5


def test_results_before_trim_are_left_out(tmp_path):
    path = tmp_path / "wave.txt"
    converter_table(path, [(1e-3, 1, 10), (1e-3, 1, 74)], trimmed_from=400e-6)
    found = function_codes.conversions(waves.read_table(path), 1.8)
    assert [code for _, _, code, _ in found] == [74]


def test_garbled_or_missing_table_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(valid)\n0 0\n1e-6 oops\n2e-6 0\n")
    with pytest.raises(ValueError):
        waves.read_table(path)
    with pytest.raises(OSError):
        waves.read_table(tmp_path / "absent.txt")
    short = tmp_path / "short.txt"
    write_table(short, {"time": np.arange(5.0), "v(valid)": np.zeros(5)})
    with pytest.raises(ValueError):
        function_codes.conversions(waves.read_table(short), 1.8)


def test_power_figures_are_read_and_rejected_when_absent():
    from measure import power_total
    text = "supply_uw = 1.25\nreference_uw = 0.99\n"
    assert power_total.figure(text, "supply_uw", "log") == 1.25
    assert power_total.figure(text, "reference_uw", "log") == 0.99
    with pytest.raises(ValueError):
        power_total.figure(text, "controller_uw", "log")
    with pytest.raises(ValueError):
        power_total.figure("supply_uw = -0.5\n", "supply_uw", "log")
    with pytest.raises(ValueError):
        power_total.figure("supply_uw = nan\n", "supply_uw", "log")


def test_power_total_adds_the_three_parts(tmp_path, monkeypatch, capsys):
    from measure import power_total
    (tmp_path / "run.log").write_text("supply_uw = 1.0\nreference_uw = 1.0\n")
    report = tmp_path / "controller_power.log"
    report.write_text("controller_uw = 0.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(power_total, "CONTROLLER_REPORT", report)
    power_total.main()
    assert "power_uw = 2.5" in capsys.readouterr().out


def test_power_of_a_dead_converter_fails(tmp_path, monkeypatch):
    from measure import power_total
    report = tmp_path / "controller_power.log"
    report.write_text("controller_uw = 0.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(power_total, "CONTROLLER_REPORT", report)
    for supply, reference in ((0.0, 1.0), (1.0, 0.0)):
        (tmp_path / "run.log").write_text(f"supply_uw = {supply}\nreference_uw = {reference}\n")
        with pytest.raises(ValueError):
            power_total.main()
