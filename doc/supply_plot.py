import argparse
import sys

from doc.plots import PlotError, finish, new_figure, read_columns

TAILS = ("offset", "la1", "la2", "la3", "buffer")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tail currents through a supply step, from supply_step runs")
    parser.add_argument("design", help="supply_step.txt of the design")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--before", help="supply_step.txt of an earlier design, drawn dashed")
    parser.add_argument("--before-label", default="earlier tails")
    parser.add_argument("--run-label", required=True)
    args = parser.parse_args(argv)

    names = ["time", "supply"] + [f"{tail}_pct" for tail in TAILS]
    try:
        runs = [("this design", "-", read_columns(args.design, names))]
        if args.before:
            runs.append((args.before_label, "--", read_columns(args.before, names)))
    except PlotError as error:
        print(f"supply_plot: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (axis,) = new_figure(plt)
    colours = dict(zip(TAILS, ("C0", "C1", "C2", "C3", "C4")))
    for label, style, columns in runs:
        for tail in TAILS:
            if tail == "la3":
                continue
            axis.plot(columns["time"] * 1e9, columns[f"{tail}_pct"], style, color=colours[tail], linewidth=1,
                      label=f"{tail}, {label}")
    axis.set_xlim(0, 200)
    axis.set_xlabel("Time, ns (supply stepped by 50 mV at 20 ns, back at 56 ns)")
    axis.set_ylabel("Tail current change, %")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    finish(plt, figure, args.output, args.run_label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
