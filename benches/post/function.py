#!/usr/bin/env python3
"""Passband gain and stopband rejection of the function bench."""

import math

import signals


def gain_db(time, source, output, name, freq, start, stop, other):
    """Gain at freq over [start, stop], with the other tone fitted alongside.

    The other tone need not run whole periods in the window: the stop
    window is shorter than one period of the pass tone that it still holds.
    """
    drive = signals.fit(time, source, freq, 1, start, stop, [other])
    signals.check_tone(drive, name, freq, start, stop)
    amplitude = drive.amplitudes[0]
    response, _ = signals.tone(time, output, freq, start, stop, [other])
    if response <= 0:
        raise signals.SignalError(f"no {freq:g} Hz tone at the output")
    return 20 * math.log10(response / amplitude)


def measure(arguments):
    time, (source, output) = signals.load(arguments.file, arguments.input, arguments.output)
    pass_freq, stop_freq = arguments.passband[0], arguments.stopband[0]
    passband = gain_db(time, source, output, arguments.input, *arguments.passband, stop_freq)
    stopband = gain_db(time, source, output, arguments.input, *arguments.stopband, pass_freq)
    return [
        ("passband_gain_db", passband),
        ("stopband_rejection_db", passband - stopband),
    ]


def main():
    parser = signals.Parser(description="Passband gain and stopband rejection from a wrdata record.")
    parser.add_argument("file")
    parser.add_argument("--input", required=True, metavar="COL")
    parser.add_argument("--output", required=True, metavar="COL")
    parser.add_argument("--pass", dest="passband", required=True, nargs=3, type=signals.number,
                        metavar=("FREQ", "T0", "T1"))
    parser.add_argument("--stop", dest="stopband", required=True, nargs=3, type=signals.number,
                        metavar=("FREQ", "T0", "T1"))
    signals.run(measure, parser.parse_args(), parser.prog)


if __name__ == "__main__":
    main()
