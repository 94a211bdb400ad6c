import numpy as np

VGS_V = 0.7             # a rough gate voltage of the diode at 100 uA
TARGET_UA = (150, 60)


def points(spec, count, seed, work):
    """The resistor from Ohm's law for each target current, the width drawn from the seed."""
    variables = {variable.name: variable for variable in spec.variables}
    rng = np.random.default_rng(seed)
    found = []
    for index in range(count):
        current = TARGET_UA[index % len(TARGET_UA)] * 1e-6
        r = variables["r"]
        resistance = round((1.8 - VGS_V) / current / r.step) * r.step
        w = variables["w"]
        width = w.low + round(rng.random() * (w.high - w.low) / w.step) * w.step
        found.append({"r": int(min(max(resistance, r.low), r.high)), "w": float(width)})
    return found
