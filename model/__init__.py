# Phase-domain model of the loop

from . import loop, noise, parameters, stepping  # noqa: F401
from .parameters import FREF_HZ, RATIO, load, save  # noqa: F401
