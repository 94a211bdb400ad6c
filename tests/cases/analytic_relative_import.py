from . import kits


def settle_ns(tau_ns):
    from . import analytic
    return analytic.sample_length(250e-6, tau_ns)


def kit_names():
    return kits.__name__
