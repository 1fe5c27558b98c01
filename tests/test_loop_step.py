import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402


def trapezoidal_tank(frequency, step, cycles=200):
    """Rising crossings of an ideal LC tank integrated by the trapezoidal rule at a fixed step."""
    omega = 2 * np.pi * frequency
    a = np.array([[0.0, omega], [-omega, 0.0]])
    identity = np.eye(2)
    update = np.linalg.solve(identity - step / 2 * a, identity + step / 2 * a)
    state = np.array([0.0, 1.0])
    count = int(cycles / frequency / step)
    values = np.empty(count)
    for k in range(count):
        values[k] = state[0]
        state = update @ state
    return measure.edge_times(np.arange(count) * step, values, 0.0)


def test_at_step_known_answer():
    # a pre-run at 3.5 ps read 4796.05 MHz where the same deck at 1 ps read 4800.05 MHz (tt, schematic)
    frequency, edges = loop.at_step(4796.054e6, [29.21340e-9], 3.5e-12, 1e-12)
    assert frequency == pytest.approx(4800.14e6, abs=0.02e6)
    assert edges[0] == pytest.approx(29.21340e-9 * 4796.054 / 4800.14, rel=1e-7)
    assert loop.at_step(4.8e9, [], 1e-12, 1e-12)[0] == pytest.approx(4.8e9, rel=1e-12)


def test_at_step_maps_a_coarse_run_onto_a_fine_one():
    coarse, fine = trapezoidal_tank(4.8e9, 3.5e-12), trapezoidal_tank(4.8e9, 1e-12)
    frequency, edges = loop.at_step(measure.frequency(coarse), coarse, 3.5e-12, 1e-12)
    assert frequency == pytest.approx(measure.frequency(fine), rel=2e-6)
    count = min(len(edges), len(fine))
    assert np.max(np.abs(edges[:count] - fine[:count])) < 0.2e-12
    # the other way round the edges move out again
    back, _ = loop.at_step(frequency, edges, 1e-12, 3.5e-12)
    assert back == pytest.approx(measure.frequency(coarse), rel=2e-6)


def test_at_step_refuses_nonsense():
    for frequency, step, target in ((4.8e9, 0.0, 1e-12), (4.8e9, -1e-12, 1e-12), (float("nan"), 1e-12, 1e-12),
                                    (4.8e9, 1e-10, 1e-12), (4.8e9, 3.5e-12, 0.0), (4.8e9, 3.5e-12, float("nan"))):
        with pytest.raises(measure.MeasureError):
            loop.at_step(frequency, [], step, target)


def test_at_step_known_answer_at_the_bench_step():
    # the same pre-run deck read 4798.97 MHz at 2 ps and 4800.05 MHz at 1 ps (tt, schematic)
    frequency, _ = loop.at_step(4798.97e6, [], 2e-12, 1e-12)
    assert frequency == pytest.approx(4800.05e6, abs=0.03e6)
    assert frequency != pytest.approx(4798.97e6, abs=0.5e6)


def test_bench_prerun_step_maps_onto_the_twin_step():
    coarse = trapezoidal_tank(4.8e9, loop.PRERUN_STEP)
    fine = trapezoidal_tank(4.8e9, loop.TWIN_STEP)
    frequency, edges = loop.at_step(measure.frequency(coarse), coarse, loop.PRERUN_STEP, loop.TWIN_STEP)
    assert frequency == pytest.approx(measure.frequency(fine), rel=1e-6)
    count = min(len(edges), len(fine))
    assert np.max(np.abs(edges[:count] - fine[:count])) < 0.1e-12
    # a 1 ps twin would see the tank 1.1 MHz faster than the bench's pre-runs
    finer = trapezoidal_tank(4.8e9, 1e-12)
    assert measure.frequency(finer) - frequency == pytest.approx(1.1e6, abs=0.1e6)
