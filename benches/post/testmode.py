#!/usr/bin/env python3
"""DC gain of each input pair from the test-mode sequence."""

import signals

MINIMUM_SWING = 1e-3


def measure(arguments):
    step, spread = arguments.step, arguments.average
    if spread > step / 2:
        raise signals.SignalError(f"averaging over {spread:g} s exceeds a half step of {step / 2:g} s")
    time, (source, output) = signals.load(arguments.file, arguments.input, arguments.output)
    signals.check_window(time, arguments.start, arguments.start + arguments.steps * step)

    # each step holds the positive input in its first half, the negative in its second
    figures = []
    for pair in range(arguments.steps):
        middle = arguments.start + (pair + 0.5) * step
        end = arguments.start + (pair + 1) * step
        swing = (signals.average(time, source, middle - spread, middle)
                 - signals.average(time, source, end - spread, end))
        if swing < MINIMUM_SWING:
            raise signals.SignalError(
                f"pair {pair}: input difference of {swing * 1e3:.3g} mV is under 1 mV")
        response = (signals.average(time, output, middle - spread, middle)
                    - signals.average(time, output, end - spread, end))
        figures.append(("pair_gain", response / swing))
    return figures


def main():
    parser = signals.Parser(description="Gain of each input pair in the test-mode sequence.")
    parser.add_argument("file")
    parser.add_argument("--input", required=True, metavar="COL")
    parser.add_argument("--output", required=True, metavar="COL")
    parser.add_argument("--start", required=True, type=signals.number, metavar="T0")
    parser.add_argument("--step", required=True, type=signals.positive, metavar="S")
    parser.add_argument("--steps", required=True, type=signals.whole_number, metavar="N")
    parser.add_argument("--average", required=True, type=signals.positive, metavar="A")
    signals.run(measure, parser.parse_args(), parser.prog)


if __name__ == "__main__":
    main()
