"""Run-figure reader and model agreement tests"""

import pytest

from postrun import run_script
from tokavel.runs import read_figures, run_folder
from tokavel.tables import MeasureError


def write_run(root, bench, corner, text, log="post.log"):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / log).write_text(text)
    return folder


def test_read_figures_known_answer(tmp_path):
    folder = write_run(tmp_path, "sine_lf", "tt",
                       "post_sine: 4000 time points\nsndr_db = 28.25\nmax_error_lsb = 1\n")
    assert read_figures(folder, ["sndr_db", "max_error_lsb"]) == {"sndr_db": 28.25,
                                                                  "max_error_lsb": 1.0}


def test_read_figures_command_log(tmp_path):
    folder = write_run(tmp_path, "model", "tt", "lf_sndr_db = 27.1\n", log="command.log")
    assert read_figures(folder, ["lf_sndr_db"]) == {"lf_sndr_db": 27.1}


@pytest.mark.parametrize("text, message", [
    ("sndr_db = 28.2\nsndr_db = 28.3\n", "more than once"),
    ("sndr_db = nan\n", "nan"),
    ("sndr_db = 2x8\n", "2x8"),
    ("enob = 4.4\n", "no sndr_db"),
])
def test_read_figures_refuses_bad_logs(tmp_path, text, message):
    folder = write_run(tmp_path, "sine_lf", "tt", text)
    with pytest.raises(MeasureError, match=message):
        read_figures(folder, ["sndr_db"])


def test_run_folder_missing(tmp_path):
    with pytest.raises(MeasureError, match="no model run at ss_cold"):
        run_folder(tmp_path, "model", "ss_cold")


def test_model_agreement_marks_a_difference_either_way(tmp_path):
    # the model is 3 dB above the transistors at tt and 1 dB below them at ss_cold
    transistor, model = tmp_path / "transistor", tmp_path / "model"
    write_run(transistor, "sine_lf", "tt", "sndr_db = 27.0\nmax_error_lsb = 1\n")
    write_run(transistor, "sine_lf", "ss_cold", "sndr_db = 29.0\nmax_error_lsb = 2\n")
    write_run(model, "model", "tt", "lf_sndr_db = 30.0\nlf_max_error_lsb = 1\n",
              log="command.log")
    write_run(model, "model", "ss_cold", "lf_sndr_db = 28.0\nlf_max_error_lsb = 1\n",
              log="command.log")
    result = run_script(["scripts/model_agreement.py", transistor, model, "--corners",
                         "tt,ss_cold"], tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "| tt | 27.00 | 30.00 | +3.00 (over 2 dB) | 1 | 1 |" in lines
    assert "| ss_cold | 29.00 | 28.00 | -1.00 | 2 | 1 |" in lines


def test_model_agreement_missing_corner_fails(tmp_path):
    transistor, model = tmp_path / "transistor", tmp_path / "model"
    write_run(transistor, "sine_lf", "tt", "sndr_db = 27.0\nmax_error_lsb = 1\n")
    write_run(model, "model", "tt", "lf_sndr_db = 30.0\nlf_max_error_lsb = 1\n",
              log="command.log")
    result = run_script(["scripts/model_agreement.py", transistor, model], tmp_path)
    assert result.returncode != 0
    assert "no sine_lf run at ss_cold" in result.stderr
