import pytest

from dllbench import wireload

LIMITS = """
[[spec]]
name = "fine_step"
figure = "line.fine_step_ps"
max = 1.5

[[spec]]
name = "range_high"
figure = "line.f_high_ghz"
min = 4.8
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_margins_and_change_known(tmp_path):
    single = write(tmp_path, "one.csv", "row,where,value,unit,netlist\nfine_step,tt,1.0,ps,schematic\n"
                                        "range_high,tt,7.0,GHz,schematic\n")
    double = write(tmp_path, "two.csv", "row,where,value,unit,netlist\nrange_high,tt cwire=3e-16,6.5,GHz,schematic\n"
                                        "fine_step,tt cwire=3e-16,1.6,ps,schematic\n")
    rows = wireload.compare(wireload.read_values(single), wireload.read_values(double, at="cwire"),
                            wireload.read_limits(write(tmp_path, "limits.toml", LIMITS)))
    step, high = rows
    assert step["row"] == "fine_step" and step["margin_single"] == pytest.approx(0.5)
    assert step["margin_double"] == pytest.approx(-0.1) and step["change"] == pytest.approx(0.6)
    assert high["margin_single"] == pytest.approx(2.2) and high["margin_double"] == pytest.approx(1.7)
    text = wireload.markdown(rows, "test")
    assert "(missed)" in text.splitlines()[3] and "(missed)" not in text.splitlines()[4]


def test_margin_sign_follows_the_limit_kind():
    assert wireload.margin("max", 4.0, 3.0) == 1.0
    assert wireload.margin("min", 4.0, 3.0) == -1.0
    with pytest.raises(wireload.TableError):
        wireload.margin("less", 4.0, 3.0)


def test_a_row_missing_at_double_load_fails(tmp_path):
    single = wireload.read_values(write(tmp_path, "one.csv", "row,where,value,unit\nfine_step,tt,1.0,ps\n"))
    double = wireload.read_values(write(tmp_path, "two.csv", "row,where,value,unit\nfine_step,ss,1.0,ps\n"))
    rows = wireload.compare(single, double, wireload.read_limits(write(tmp_path, "limits.toml", LIMITS)))
    assert wireload.missing(rows) == ["fine_step at tt"]
    assert "| fine_step | tt | at most 1.5 ps | 1 | no value | | 0.5 | |" in wireload.markdown(rows, "test")


@pytest.mark.parametrize("text", ["", "row,corner,value\nfine_step,tt,1\n", "row,where,value,unit\nfine_step,tt,abc,ps\n",
                                  "row,where,value,unit\nfine_step,tt,nan,ps\n", "row,where,value,unit\n"])
def test_garbled_value_table_fails(tmp_path, text):
    with pytest.raises(wireload.TableError):
        wireload.read_values(write(tmp_path, "bad.csv", text))


def test_missing_files_fail(tmp_path):
    with pytest.raises(wireload.TableError):
        wireload.read_values(tmp_path / "none.csv")
    with pytest.raises(wireload.TableError):
        wireload.read_limits(tmp_path / "none.toml")
    with pytest.raises(wireload.TableError):
        wireload.read_limits(write(tmp_path, "limits.toml", "[[spec]]\nname = 'x'\nfigure = 'a.b'\n"))


def test_where_must_carry_the_setting_only_at_double_load(tmp_path):
    plain = write(tmp_path, "one.csv", "row,where,value,unit\nfine_step,tt,1.0,ps\n")
    doubled = write(tmp_path, "two.csv", "row,where,value,unit\nfine_step,ss cwire=3e-16,1.2,ps\n")
    assert wireload.read_values(doubled, at="cwire") == {("fine_step", "ss"): (1.2, "ps")}
    with pytest.raises(wireload.TableError, match="cwire"):
        wireload.read_values(plain, at="cwire")
    with pytest.raises(wireload.TableError, match="alone"):
        wireload.read_values(doubled)
    other = write(tmp_path, "three.csv", "row,where,value,unit\nfine_step,ss vdd=0.7,1.2,ps\n")
    with pytest.raises(wireload.TableError):
        wireload.read_values(other, at="cwire")
    twice = write(tmp_path, "four.csv", "row,where,value,unit\nfine_step,tt,1.0,ps\nfine_step,tt,1.1,ps\n")
    with pytest.raises(wireload.TableError, match="twice"):
        wireload.read_values(twice)


def test_tables_of_two_runs_merge_and_overlap_fails(tmp_path):
    first = {("fine_step", "tt"): (1.0, "ps")}
    second = {("logic_bench", "tt"): (0.0, "")}
    assert wireload.merge([first, second]) == first | second
    assert wireload.merge([second, first]) == first | second
    with pytest.raises(wireload.TableError, match="two value tables"):
        wireload.merge([first, {("fine_step", "tt"): (1.2, "ps")}])


def test_main_writes_the_table_from_two_double_runs(tmp_path, capsys):
    single = write(tmp_path, "one.csv", "row,where,value,unit\nfine_step,tt,1.0,ps\nrange_high,tt,7.0,GHz\n")
    analog = write(tmp_path, "two.csv", "row,where,value,unit\nfine_step,tt cwire=3e-16,1.25,ps\n")
    other = write(tmp_path, "three.csv", "row,where,value,unit\nrange_high,tt cwire=3e-16,6.0,GHz\n")
    limits = write(tmp_path, "limits.toml", LIMITS)
    assert wireload.main([str(single), str(limits), str(analog), str(other)]) == 0
    text = capsys.readouterr().out
    assert "| fine_step | tt | at most 1.5 ps | 1 | 1.25 | +0.25 | 0.5 | 0.25 |" in text
    assert "| range_high | tt | at least 4.8 GHz | 7 | 6 | -1 | 2.2 | 1.2 |" in text
    assert wireload.main([str(single), str(limits), str(analog)]) == 1
    captured = capsys.readouterr()
    assert "| range_high | tt | at least 4.8 GHz | 7 | no value |" in captured.out
    assert "range_high at tt" in captured.err


def test_benches_not_run_doubled_and_crossing_rows_are_listed_not_compared(tmp_path, capsys):
    limits = write(tmp_path, "limits.toml", LIMITS + '\n[[spec]]\nname = "route_violations"\n'
                   'figure = "flow.route_violations"\nmax = 0\n')
    single = write(tmp_path, "one.csv", "row,where,value,unit\nfine_step,tt,1.0,ps\nrange_high,tt,7.0,GHz\n"
                   "route_violations,tt,0,\nrange_low_fast_crossing,ff temp=125 vdd=0.665,3.3,GHz\n")
    double = write(tmp_path, "two.csv", "row,where,value,unit\nfine_step,tt cwire=3e-16,1.25,ps\n"
                   "range_high,tt cwire=3e-16,6.0,GHz\n"
                   "range_low_fast_crossing,ss cwire=3e-16 range_only=1 temp=125 vdd=0.665,3.1,GHz\n")
    assert wireload.main([str(single), str(limits), str(double), "--benches", "line logic"]) == 0
    text = capsys.readouterr().out
    assert ("Run with the wire doubled at other settings too, and not compared: range_low_fast_crossing at "
            "ss cwire=3e-16 range_only=1 temp=125 vdd=0.665.") in text
    assert "| fine_step | tt | at most 1.5 ps | 1 | 1.25 |" in text
    assert "| route_violations |" not in text
    assert ("Not run with the wire doubled: range_low_fast_crossing at ff temp=125 vdd=0.665; "
            "route_violations at tt.") in text
    # without --benches the crossing row is no corner alone and fails, as before
    assert wireload.main([str(single), str(limits), str(double)]) == 1
    # a bench named as run doubled but with no 2x figure still fails
    assert wireload.main([str(single), str(limits), str(double), "--benches", "line flow"]) == 1
    assert "route_violations at tt" in capsys.readouterr().err
    assert wireload.main([str(single), str(limits), str(double), "--benches", " "]) == 1


def test_row_benches_known_and_garbled(tmp_path):
    assert wireload.row_benches(write(tmp_path, "limits.toml", LIMITS)) == {"fine_step": "line", "range_high": "line"}
    with pytest.raises(wireload.TableError, match="BENCH.NAME"):
        wireload.row_benches(write(tmp_path, "bad.toml", "[[spec]]\nname = 'x'\nfigure = 'nodot'\nmax = 1\n"))
    kept, left = wireload.split_benches({("fine_step", "tt"): (1.0, "ps"), ("range_high", "ss"): (7.0, "GHz")},
                                        {"fine_step": "line", "range_high": "model"}, {"line"})
    assert kept == {("fine_step", "tt"): (1.0, "ps")} and left == [("range_high", "ss")]
    with pytest.raises(wireload.TableError, match="no limit"):
        wireload.split_benches({("other", "tt"): (1.0, "")}, {"fine_step": "line"}, {"line"})


def test_a_remark_goes_under_the_table_and_a_bad_one_fails(tmp_path, capsys):
    single = write(tmp_path, "one.csv", "row,where,value,unit\nfine_step,tt,1.0,ps\nrange_high,tt,7.0,GHz\n")
    double = write(tmp_path, "two.csv", "row,where,value,unit\nfine_step,tt cwire=3e-16,1.25,ps\n"
                   "range_high,tt cwire=3e-16,6.0,GHz\n")
    limits = write(tmp_path, "limits.toml", LIMITS)
    files = [str(single), str(limits), str(double)]
    assert wireload.main(files + ["--remark", "fine_step=read at a matched clock"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["", "fine_step: read at a matched clock."]
    assert lines[-3].startswith("| range_high | tt |")
    for bad in ("fine_step", "fine_step=", "=read", "range_low=read"):
        assert wireload.main(files + ["--remark", bad]) == 1
        assert "remark" in capsys.readouterr().err
