"""Command-line summary of wrdata tables"""
import argparse
import sys

from . import MeasurementError, duty_cycle, frequency, read_table

def summary(path, pairs, start, stop):
    """Print the span of a table, each column's range and toggle rate, and each pair's duty."""
    table = read_table(path)
    names = list(table)
    time = table[names[0]]
    print(f"{path}: {time.size} points, {names[0]} {time[0]:g} to {time[-1]:g}")
    for name in names[1:]:
        values = table[name]
        middle = (values.max() + values.min()) / 2
        try:
            rate = f"{frequency(time, values, middle, start, stop):.6g} Hz at {middle:.4g}"
        except MeasurementError as problem:
            rate = f"no frequency ({problem})"
        print(f"  {name}: {values.min():.4g} to {values.max():.4g}, {rate}")
    for positive, negative in pairs:
        for name in (positive, negative):
            if name not in table:
                raise MeasurementError(f"{path} has no column {name}")
        difference = table[positive] - table[negative]
        rate = frequency(time, difference, 0.0, start, stop)
        duty = duty_cycle(time, table[positive], table[negative], start, stop)
        print(f"  {positive} - {negative}: {rate:.6g} Hz, duty {duty:.3f} %")

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pllmeasure",
                                     description="Summarise ngspice wrdata tables (wr_singlescale, wr_vecnames).")
    parser.add_argument("files", nargs="+", help="wrdata tables")
    parser.add_argument("--diff", nargs=2, action="append", default=[], metavar=("P", "N"),
                        help="report frequency and duty of the difference P - N")
    parser.add_argument("--start", type=float, help="window start in seconds")
    parser.add_argument("--stop", type=float, help="window stop in seconds")
    options = parser.parse_args(argv)
    failed = 0
    for path in options.files:
        try:
            summary(path, options.diff, options.start, options.stop)
        except MeasurementError as problem:
            print(f"{path}: error: {problem}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0

if __name__ == "__main__":
    sys.exit(main())
