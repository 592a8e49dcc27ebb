#!/usr/bin/env python3
"""Start-up settling time of the startup bench, one figure a record."""

import signals


def measure(arguments):
    figures = []
    for name in arguments.files:
        time, (output, target) = signals.load(name, arguments.output, arguments.target)
        try:
            settled = signals.settle_time(
                time, output - target, 0.0, arguments.tolerance, arguments.start)
        except signals.SignalError as error:
            raise signals.SignalError(f"{name}: {arguments.output} - {arguments.target}: {error}")
        figures.append(("settle_us", (settled - arguments.start) * 1e6))
    return figures


def main():
    parser = signals.Parser(description="Settling time of output - target from wrdata records.")
    parser.add_argument("files", nargs="+", metavar="FILE")
    parser.add_argument("--output", required=True, metavar="COL")
    parser.add_argument("--target", required=True, metavar="COL")
    parser.add_argument("--tolerance", required=True, type=signals.positive, metavar="V")
    parser.add_argument("--start", required=True, type=signals.number, metavar="T")
    signals.run(measure, parser.parse_args(), parser.prog)


if __name__ == "__main__":
    main()
