# ----------------------------------------------------------------------------
# benches.py  Devices and default cards shared by the tests
# ----------------------------------------------------------------------------

from postcorner import bsim4, spice, sweep

FLAVOUR  = "nfet_01v8"
LENGTH   = 0.15


def nfet():
    return sweep.device(FLAVOUR, LENGTH)


def default_card(dev):
    """A default BSIM4 card in a subcircuit of the kit's name, for benches without the kit."""
    return "\n".join([f".subckt {dev.subckt} d g s b l=1 w=1",
                      "m0 d g s b card l={l} w={w}",
                      bsim4.model_card("card", dev.type, bsim4.defaults(dev.type)),
                      f".ends {dev.subckt}"])


def operating_value(models, device, quantity, circuit, folder, options=(), temp=None):
    """One operating-point quantity of a device (``@device[quantity]``), from
    a deck written here apart from the product's templates."""
    deck = "\n".join([
        f"* postcorner {quantity} check",
        ".option scale=1.0u",
        *options,
        models,
        *circuit,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *([f"option temp={temp}"] if temp is not None else []),
        "op",
        f"let {quantity} = @{device}[{quantity}]",
        f"wrdata {quantity}.dat {quantity}",
        ".endc",
        ".end",
    ]) + "\n"
    results = spice.run(deck, folder, {f"{quantity}.dat": None}, title=quantity, cache=False)
    return float(results[f"{quantity}.dat"][1][0, -1])
