import pytest

from measure import plots
from measure.periods import MeasureError


def test_the_measure_command_is_read_back(tmp_path):
    (tmp_path / "post.log.cmd").write_text("cd /work && bash -e -o pipefail -c 'python3 -m measure system "
                                           "--level 0.01 260e-6 --level 0 420e-6 --level -0.01 580e-6'\n")
    args = plots.post_arguments(str(tmp_path))
    assert args.bench == "system"
    assert args.level == [[0.01, 260e-6], [0.0, 420e-6], [-0.01, 580e-6]]


def test_a_figure_is_read_and_a_missing_one_fails(tmp_path):
    (tmp_path / "post.log").write_text("vos_abs_uv = 3.5\nvos_uv = -3.5\n")
    assert plots.figure_of(str(tmp_path), "vos_uv") == -3.5
    with pytest.raises(MeasureError, match="no figure ripple_mvpp"):
        plots.figure_of(str(tmp_path), "ripple_mvpp")
    with pytest.raises(MeasureError, match="cannot read"):
        plots.figure_of(str(tmp_path / "missing"), "vos_uv")


def test_a_folder_without_a_measure_command_fails(tmp_path):
    (tmp_path / "post.log.cmd").write_text("cd /work && true\n")
    with pytest.raises(MeasureError, match="no 'python3 -m measure' command"):
        plots.post_arguments(str(tmp_path))
