# Model parameters and scenario runner

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

import hand_params  # noqa: E402


def test_pattern_nests_tables():
    assert hand_params.pattern([1.0, 2.5e-9]) == "'{1, 2.5e-09}"
    assert hand_params.pattern([[1.0], [2.0]]) == "'{'{1}, '{2}}"


def test_fill_refuses_missing_and_left_fields():
    with pytest.raises(SystemExit):
        hand_params.fill("VDD = @VDD@;", {"VDD": "1.8", "C_FILTER": "1e-12"})
    with pytest.raises(SystemExit):
        hand_params.fill("VDD = @VDD@; C = @C_FILTER@;", {"VDD": "1.8"})
    assert hand_params.fill("VDD = @VDD@;", {"VDD": "1.8"}) == "VDD = 1.8;"


def test_every_template_field_is_filled():
    text = hand_params.fill(hand_params.TEMPLATE.read_text(), hand_params.values_for("tt"))
    assert "LINE_DELAY [0:7]" in text


def test_trim_lengthens_the_line():
    values = hand_params.values_for("tt")
    assert values["LINE_DELAY"].startswith("'{'{1e-06, 4e-08, 1.133e-08")
    rows = hand_params.values_for("ss_hot")
    assert rows["VDD"] == "1.71"


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    build = tmp_path_factory.mktemp("model") / "tt.vvp"
    subprocess.run(["bash", str(ROOT / "model" / "compile.sh"), str(ROOT / "model" / "params_typical.svh"),
                    str(build)], check=True, cwd=ROOT)
    return build


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line and not line.startswith("error_ps"):
            name, value = line.split(" = ", 1)
            found[name.strip()] = value.strip()
    return found


def test_cold_start_locks_at_400mhz(runner):
    print("model: cold start at 400 MHz")
    result = subprocess.run(["vvp", "-n", str(runner), "+fref=4e8", "+scenario=cold"], capture_output=True,
                            text=True, cwd=ROOT)
    found = figures(result.stdout)
    assert result.returncode == 0
    assert found["result"] == "pass"
    assert 40 <= int(found["lock_cycles"]) <= 300
    assert found["code"] == "15"


def test_step_decays_with_its_sign(runner):
    print("model: phase step of +200 ps at 300 MHz")
    result = subprocess.run(["vvp", "-n", str(runner), "+fref=3e8", "+scenario=step", "+step_ps=200"],
                            capture_output=True, text=True, cwd=ROOT)
    errors = [float(line.split("value=")[1]) for line in result.stdout.splitlines() if line.startswith("error_ps")]
    assert result.returncode == 0
    assert len(errors) == 120
    assert 150 < errors[0] < 250
    assert abs(errors[-1]) < 5
    assert errors[5] < errors[0]


def test_unknown_scenario_fails(runner):
    result = subprocess.run(["vvp", "-n", str(runner), "+scenario=warm"], capture_output=True, text=True,
                            cwd=ROOT)
    assert result.returncode != 0
