#!/usr/bin/env python3
"""DC gain of each input pair from the test-mode sequence, with the enables it ran on."""

import numpy as np

import signals

MINIMUM_SWING = 1e-3
UNITS = 8

# An enable counts as high above 0.8 and as low below 0.2 of the supply.
HIGH, LOW = 0.8, 0.2


def enable_levels(time, supply, enables, moment, name):
    """Indices of the high enables at moment; an enable between the levels fails."""
    rail = float(np.interp(moment, time, supply))
    if not rail > 0:
        raise signals.SignalError(f"supply is {rail:g} V at {moment:g} s")
    high = []
    for unit, enable in enumerate(enables):
        level = float(np.interp(moment, time, enable)) / rail
        if level > HIGH:
            high.append(unit)
        elif level >= LOW:
            raise signals.SignalError(
                f"{name}{unit} at {moment:g} s is {level:.2f} of the supply, neither high nor low")
    return high


def check_sequence(time, supply, words, cal_enable, arguments):
    """Fail unless exactly input and pair unit k and loop unit 0 are on at the middle of
    step k, with the calibration cell off."""
    for step in range(arguments.steps):
        moment = arguments.start + (step + 0.5) * arguments.step
        on = {name: enable_levels(time, supply, enables, moment, prefix)
              for name, (prefix, enables) in words.items()}
        calibrating = enable_levels(time, supply, [cal_enable], moment, arguments.cal_enable)
        if on != {"input": [step], "pair": [step], "loop": [0]} or calibrating:
            raise signals.SignalError(
                f"step {step}: input units {on['input']}, pair units {on['pair']} and loop "
                f"units {on['loop']} are on{', with the calibration cell' if calibrating else ''}, "
                f"not input and pair unit {step} and loop unit 0")


def measure(arguments):
    step, spread = arguments.step, arguments.average
    if spread > step / 2:
        raise signals.SignalError(f"averaging over {spread:g} s exceeds a half step of {step / 2:g} s")
    if arguments.steps > UNITS:
        raise signals.SignalError(f"{arguments.steps} steps for {UNITS} units")
    prefixes = {"input": arguments.input_enable, "pair": arguments.pair_enable,
                "loop": arguments.loop_enable}
    names = [f"{prefix}{unit}" for prefix in prefixes.values() for unit in range(UNITS)]
    time, (source, output, supply, cal_enable, *enables) = signals.load(
        arguments.file, arguments.input, arguments.output, arguments.supply,
        arguments.cal_enable, *names)
    signals.check_window(time, arguments.start, arguments.start + arguments.steps * step)
    words = {name: (prefix, enables[index * UNITS:(index + 1) * UNITS])
             for index, (name, prefix) in enumerate(prefixes.items())}
    check_sequence(time, supply, words, cal_enable, arguments)

    # each step holds the positive input in its first half, the negative in its second
    gains = []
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
        gains.append(response / swing)

    # every gain under the row's own name, then again under its unit's name
    return ([("pair_gain", gain) for gain in gains]
            + [(f"pair_gain_k{pair}", gain) for pair, gain in enumerate(gains)])


def main():
    parser = signals.Parser(description="Gain of each input pair in the test-mode sequence.")
    parser.add_argument("file")
    parser.add_argument("--input", required=True, metavar="COL")
    parser.add_argument("--output", required=True, metavar="COL")
    parser.add_argument("--supply", required=True, metavar="COL")
    parser.add_argument("--input-enable", required=True, metavar="PREFIX",
                        help="columns PREFIX0 to PREFIX7 hold input_enable")
    parser.add_argument("--pair-enable", required=True, metavar="PREFIX",
                        help="columns PREFIX0 to PREFIX7 hold pair_enable")
    parser.add_argument("--loop-enable", required=True, metavar="PREFIX",
                        help="columns PREFIX0 to PREFIX7 hold loop_enable")
    parser.add_argument("--cal-enable", required=True, metavar="COL")
    parser.add_argument("--start", required=True, type=signals.number, metavar="T0")
    parser.add_argument("--step", required=True, type=signals.positive, metavar="S")
    parser.add_argument("--steps", required=True, type=signals.whole_number, metavar="N")
    parser.add_argument("--average", required=True, type=signals.positive, metavar="A")
    signals.run(measure, parser.parse_args(), parser.prog)


if __name__ == "__main__":
    main()
