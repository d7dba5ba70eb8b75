"""Replica swing bench"""
import sys

from spicerun import Context, SimulationError, figure, read_table

# Tail gates on vbn in the PLL: units of w=1u l=1u (ring 135, buffers 170, tap buffers 40, divider
# copies 40, dividers 48, converter 13) and the buffers' trim sources, 150 um at l=2u
TAIL_UNITS = 446
TRIM_WIDTH = 150


def body(ctx):
    return "\n".join([
        "vdda vdda 0 {vdd}",
        "vss vss 0 0",
        "xreplica vdda vss vbn iref replica",
        "",
        "* Pump reference diode and its always-on enable",
        "viref vdda irefsupply 0",
        "xpr iref iref spr irefsupply sg13_hv_pmos w=20u l=2u ad=6.8e-12 as=6.8e-12 pd=4.068e-05 ps=4.068e-05",
        "xper spr vss irefsupply irefsupply sg13_hv_pmos w=4u l=0.45u ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06",
        "",
        "* Tail gates of the PLL and one plain unit at a tail's drain voltage",
        "vtails tails vss 1.5",
        f"xtails tails vbn vss vss sg13_hv_nmos w={TAIL_UNITS}u l=1u ng={TAIL_UNITS} "
        f"ad={0.34 * TAIL_UNITS:.2f}p as={0.34 * TAIL_UNITS:.2f}p pd={2.68 * TAIL_UNITS:.2f}u ps={2.68 * TAIL_UNITS:.2f}u",
        f"xtrims tails vbn vss vss sg13_hv_nmos w={TRIM_WIDTH}u l=2u ng={TRIM_WIDTH} "
        f"ad={0.34 * TRIM_WIDTH:.2f}p as={0.34 * TRIM_WIDTH:.2f}p pd={2.68 * TRIM_WIDTH:.2f}u ps={2.68 * TRIM_WIDTH:.2f}u",
        "vunit unit vss 1.5",
        "xunit unit vbn vss vss sg13_hv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u",
        "",
        ".control",
        "dc vunit 1.4 1.6 0.1",
        "let swing = v(vdda) - v(xreplica.coll)",
        "let unit = -i(vunit)",
        "let reference = i(viref)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata replica_op.txt swing unit reference v(vbn)",
        ".endc"])


def main():
    ctx = Context()
    ctx.run("replica_op", ctx.deck("Replica operating point with its loads", body(ctx)), minutes=5)
    # Take the point with the unit's drain at 1.5 V
    table = {name: values[1] for name, values in read_table(ctx.folder / "replica_op.txt").items()}
    figure("swing_mv", table["swing"] * 1e3)
    figure("vbn_v", table["v(vbn)"])
    figure("unit_ua", table["unit"] * 1e6)
    figure("iref_ua", table["reference"] * 1e6)
    figure("cpu_s", ctx.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
