import argparse

from almsi.analytic import sample_length


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("tau_ns", type=float)
    arguments = parser.parse_args()
    print(f"settle_ns = {sample_length(250e-6, arguments.tau_ns):.3f}")


if __name__ == "__main__":
    main()
