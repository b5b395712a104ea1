"""Phase-domain model of the clock generator, one event a reference cycle."""

from model.fit import Fit, measure, typical
from model.analysis import crossover, open_loop, step_response

__all__ = ["Fit", "measure", "typical", "crossover", "open_loop", "step_response"]
