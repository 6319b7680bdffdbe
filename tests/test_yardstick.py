"""The yardstick's check of its own run."""
from bench_module import load_script

from datring.spice import SimulationError

yardstick = load_script("yardstick")


def answer(text):
    def run(deck, run_dir, name, behaviour=None):
        assert "X30 n30 n0 vdd inverter" in deck and "$MODELS" not in deck
        return text
    return run


def failing(deck, run_dir, name, behaviour=None):
    raise SimulationError("ngspice exited 1")


def test_yardstick_passes_on_the_ring_period(monkeypatch):
    monkeypatch.setattr(yardstick, "run_deck", answer("period = 4.71e-10 targ= 1e-9 trig= 5e-10\n"))
    assert yardstick.main() == 0


def test_yardstick_fails_on_twice_the_period(monkeypatch):
    monkeypatch.setattr(yardstick, "run_deck", answer("period = 9.42e-10\n"))
    assert yardstick.main() == 1


def test_yardstick_fails_without_a_period(monkeypatch):
    monkeypatch.setattr(yardstick, "run_deck", answer("period failed\n"))
    assert yardstick.main() == 1


def test_yardstick_fails_on_a_failed_run(monkeypatch):
    monkeypatch.setattr(yardstick, "run_deck", failing)
    assert yardstick.main() == 1
