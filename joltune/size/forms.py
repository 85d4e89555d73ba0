from .netlist import Capacitor, Size

CHOSEN = "differential"
CURRENT_AIM = 45.0      # nA at the worst corner
N, P = "nmos", "pmos"

# common to every form: the bias mirror's unit (input_p), its output legs to the input pmos, and its trim
COMMON = dict(input_p=Size(P, 1, 10), leg=Size(P, 1, 10), switch=Size(N, 0.3, 1), reference_base=2,
              reference_step=1)

# the sizes that the booster study left each form with
SIZES = {
    "differential": dict(
        COMMON, input_n=Size(N, 1, 10, 4), cascode_n=Size(N, 1, 1, 7), cascode_p=Size(P, 1, 1),
        divider=Size(N, 0.3, 10, 4), sense_n=Size(N, 0.15, 10, 4, 8), load_n=Size(P, 1, 10, 2),
        tail_n=Size(N, 1, 5, 1, 4), sense_p=Size(P, 1, 10), load_p=Size(N, 0.3, 10, 8), tail_p=Size(P, 1, 10),
        bias_n=Size(P, 1, 10), bias_p=Size(P, 1, 10), mirror_n=Size(N, 0.3, 10, 4),
        comp_n=Capacitor(4, 4), comp_p=Capacitor(2, 2)),
    "same": dict(
        COMMON, input_n=Size(N, 0.3, 10, 4), cascode_n=Size(N, 0.3, 5), cascode_p=Size(P, 1, 1, 1, 2),
        divider=Size(N, 0.3, 10, 32), sense_n=Size(N, 0.3, 10, 10), load_n=Size(P, 0.3, 10, 4),
        sense_p=Size(P, 1, 2), load_p=Size(N, 0.3, 10, 10), booster_cap=Size(P, 0.3, 10, 1, 4)),
    "opposite": dict(
        COMMON, input_n=Size(N, 0.3, 10, 6), cascode_n=Size(N, 0.3, 10), cascode_p=Size(P, 0.3, 1, 1, 16),
        divider=Size(N, 0.15, 10, 4), sense_n=Size(P, 0.15, 10, 12), load_n=Size(N, 1, 1, 60),
        sense_p=Size(N, 0.15, 1, 240), load_p=Size(P, 1, 10)),
}
IREF = {"differential": 3.8e-9, "same": 5.5e-9, "opposite": 3e-9}


def start(form):
    """The sizes and reference current of a booster form, as the booster study left them."""
    if form not in SIZES:
        raise ValueError(f"booster form {form!r} is not one of {', '.join(SIZES)}")
    return dict(SIZES[form]), IREF[form]
