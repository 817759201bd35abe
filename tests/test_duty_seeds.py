import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies"))

import duty_seeds  # noqa: E402


def output(duties, first_seed=1, step=3, cpu=500):
    lines = [f"step_ps = {step:.4g}", "reference_width_ps = 107.5", "path_seed1_ps = 1079"]
    lines += [f"duty_seed{first_seed + index}_pct = {value:.4g}" for index, value in enumerate(duties)]
    lines += ["duty_mean_pct = 50", "duty_sigma_pct = 1", f"cpu_s = {cpu}"]
    return "\n".join(lines) + "\n"


def test_two_outputs_give_forty_seeds_and_the_first_ten():
    first = [52.0, 48.0] * 10
    second = [54.0, 46.0] * 10
    duties = duty_seeds.seed_duties([duty_seeds.read_output(output(first)),
                                     duty_seeds.read_output(output(second, first_seed=21))])
    every, signoff = duty_seeds.figures_of(duties, 10)
    assert len(duties) == 40
    assert signoff["mean"] == pytest.approx(50.0)
    assert signoff["sigma"] == pytest.approx(np.std([52.0, 48.0] * 5, ddof=1))
    assert every["sigma"] == pytest.approx(np.std(first + second, ddof=1))
    assert every["high"] == pytest.approx(50.0 + 3 * every["sigma"])
    assert every["low"] == pytest.approx(50.0 - 3 * every["sigma"])
    assert every["sigma"] > 1.5 * signoff["sigma"]


def test_the_order_of_the_outputs_does_not_matter():
    first = duty_seeds.read_output(output([51.0, 49.5, 50.2, 48.9], first_seed=1))
    second = duty_seeds.read_output(output([53.1, 47.2], first_seed=5))
    forward = duty_seeds.figures_of(duty_seeds.seed_duties([first, second]), 4)
    backward = duty_seeds.figures_of(duty_seeds.seed_duties([second, first]), 4)
    assert forward == backward
    assert forward[1]["mean"] == pytest.approx(49.9)


def test_an_unfinished_output_fails():
    text = output([50.0, 51.0]).replace("cpu_s = 500\n", "")
    with pytest.raises(duty_seeds.SeedsError):
        duty_seeds.read_output(text)


@pytest.mark.parametrize("line", ["duty_seed3_pct = nan%", "bench error: no rising edge", "duty_seed3_pct 50"])
def test_a_garbled_line_fails(line):
    with pytest.raises(duty_seeds.SeedsError):
        duty_seeds.read_output(output([50.0, 51.0]) + line + "\n")


def test_a_seed_twice_or_a_missing_signoff_seed_fails():
    first = duty_seeds.read_output(output([50.0, 51.0, 49.0]))
    with pytest.raises(duty_seeds.SeedsError):
        duty_seeds.seed_duties([first, first])
    later = duty_seeds.seed_duties([duty_seeds.read_output(output([50.0, 51.0, 49.0], first_seed=2))])
    with pytest.raises(duty_seeds.SeedsError):
        duty_seeds.figures_of(later, 3)


def test_outputs_at_different_steps_fail():
    first = duty_seeds.read_output(output([50.0, 51.0], step=3))
    second = duty_seeds.read_output(output([50.5, 49.0], first_seed=3, step=2))
    with pytest.raises(duty_seeds.SeedsError):
        duty_seeds.seed_duties([first, second])


def test_main_prints_both_spreads(tmp_path, capsys):
    paths = []
    for index, values in enumerate(([52.0, 48.0] * 10, [54.0, 46.0] * 10)):
        paths.append(tmp_path / f"part{index}.txt")
        paths[-1].write_text(output(values, first_seed=1 + 20 * index, cpu=600))
    duty_seeds.main([str(path) for path in paths])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["seeds"]) == 40
    assert float(printed["signoff_duty_sigma_pct"]) == pytest.approx(np.std([52.0, 48.0] * 5, ddof=1), abs=1e-3)
    assert float(printed["cpu_s"]) == 1200
