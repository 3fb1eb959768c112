from pathlib import Path

from crossings.table import main

CASES = Path(__file__).parent / "cases"


def test_every_point_and_verdict_is_listed(capsys):
    assert main(CASES / "crossings_values.csv", CASES / "crossings_run.log") == 0
    printed = capsys.readouterr().out
    assert "- chain_gain, missed on the schematic: 79.5 dBohm (at least 80) at fast_hot_low" in printed
    assert printed.count("* - tia_bandwidth") == 2
    assert "2.266 GHz" in printed and "2.201 GHz" in printed and "79.5 dBohm" in printed


def test_missing_values_fail(tmp_path):
    assert main(tmp_path / "absent.csv", CASES / "crossings_run.log") != 0


def test_log_without_verdicts_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("tia_ac typ: bw_ghz=2.2\n")
    assert main(CASES / "crossings_values.csv", log) != 0


def test_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ntia_bandwidth,typ,fast,GHz,schematic\n")
    assert main(values, CASES / "crossings_run.log") != 0
