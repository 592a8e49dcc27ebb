#!/usr/bin/env python3
"""Third harmonic distortion of the hd3 bench."""

import math

import signals

# Harmonics up to the fifth are fitted with the third, so that a window
# a little off whole periods does not leak the fifth into it.
FITTED = 5


def measure(arguments):
    time, (output,) = signals.load(arguments.file, arguments.output)
    result = signals.fit(time, output, arguments.freq, FITTED, arguments.start, arguments.stop)
    signals.check_tone(result, arguments.output, arguments.freq, arguments.start, arguments.stop)
    fundamental, third = result.amplitudes[0], result.amplitudes[2]
    if third <= 0:
        raise signals.SignalError("no third harmonic at the output")
    return [("hd3_dbc", 20 * math.log10(third / fundamental))]


def main():
    parser = signals.Parser(description="Third harmonic of a tone in a wrdata record, in dBc.")
    parser.add_argument("file")
    parser.add_argument("--output", required=True, metavar="COL")
    parser.add_argument("--freq", required=True, type=signals.positive, metavar="F")
    parser.add_argument("--from", dest="start", required=True, type=signals.number, metavar="T0")
    parser.add_argument("--to", dest="stop", required=True, type=signals.number, metavar="T1")
    signals.run(measure, parser.parse_args(), parser.prog)


if __name__ == "__main__":
    main()
