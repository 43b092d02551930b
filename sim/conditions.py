"""Conditions that every testbench and record shares."""

# the temperature sweep of the tc benches and the model, in C: first, last and step
SWEEP_C = (-40.0, 85.0, 12.5)
TEMPERATURES = tuple(SWEEP_C[0] + SWEEP_C[2] * step
                     for step in range(round((SWEEP_C[1] - SWEEP_C[0]) / SWEEP_C[2]) + 1))

# any reading outside these is a dead or false state of the macro, not a part
LIVE_LOWEST_MV = 400.0
LIVE_HIGHEST_MV = 600.0


def temperature_list():
    """The ngspice control line that gives decks the temperatures as $temperatures."""
    return "set temperatures = ( " + " ".join(f"{celsius:g}" for celsius in TEMPERATURES) + " )"
