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


def test_a_stopped_offset_run_is_named_and_any_other_gap_fails(tmp_path):
    runs = tmp_path / "spec" / "offset"
    for sample, post, log in ((1, "vos_uv = 2.0\n", ""), (2, None, "Timestep too small; time = 5e-06\n")):
        folder = runs / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        if post:
            (folder / "post.log").write_text(post)
        (folder / "run.log").write_text(log)
    assert plots.offset_samples(str(tmp_path), "tt") == ([2.0], ["tt_sample_2"])
    (runs / "tt_sample_2" / "run.log").write_text("no convergence\n")
    with pytest.raises(MeasureError, match="cannot read"):
        plots.offset_samples(str(tmp_path), "tt")
