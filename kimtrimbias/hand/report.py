import argparse
import sys

import sympy as sp

from .. import ngspice
from . import core, figures, follower, half, model


def device_table(point, devices=model.HBTS):
    lines = ["| device | Ic mA | Ib uA | beta | gm mS | r_pi Ohm | rb Ohm | re Ohm | rc Ohm | Cbe fF | Cbc fF | dT K |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name in devices:
        d = point["devices"][name]
        lines.append(f"| {name} | {d['ic'] * 1e3:.3f} | {d['ib'] * 1e6:.3f} | {d['beta']:.0f} | {d['gm'] * 1e3:.1f} "
                     f"| {d['rpi']:.0f} | {d['rb']:.1f} | {d['re']:.2f} | {d['rcx'] + d['rci']:.1f} "
                     f"| {d['cbe_total'] * 1e15:.2f} | {d['cbc_total'] * 1e15:.2f} | {d['dtemp']:.1f} |")
    return "\n".join(lines)


def comparison_table(rows):
    lines = ["| figure | hand | ngspice | unit | error |", "|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['label']} | {row['hand']:.2f} | {row['ngspice']:.2f} | {row['unit']} "
                     f"| {row['error']:+.2f} {row['error_unit']} |")
    return "\n".join(lines)


def expressions():
    return "\n".join([
        "Equations 1 to 3 from \"A 63.74 dBOhm Gain 60.84 GHz Bandwidth Power-Efficient Transimpedance Amplifier "
        "in 130 nm SiGe BiCMOS Technology\", Section 2, with Ic_eff = Ic2",
        f"Equation 1:   Zol = {sp.sstr(model.EQUATION_1)}",
        f"Equation 2:   p1 = {sp.sstr(model.POLE_1)},  p2 = {sp.sstr(model.POLE_2)}",
        f"Equation 3:   In^2 = {sp.sstr(model.EQUATION_3)}",
        f"Closed loop:  Zt = {sp.sstr(model.CLOSED_LOOP)}",
        f"              Zt(0) = {sp.sstr(model.CLOSED_LOOP_DC)}",
        "Own noise:    In^2 = sum over sources of S_k |H_k(j w)|^2 / |Zt(j w)|^2, H_k from the nodal model",
    ])


def report(sizes=None, corner=None):
    sizes = dict(half.STATIC if sizes is None else sizes)
    corner = corner or ngspice.corner("tt")
    bench = figures.simulate(sizes, corner)
    point = bench["point"]
    mine = figures.hand(point, bench["ac_frequency"], bench["noise_frequency"], stop=bench["bandwidth"])
    text = [
        f"Hand analysis of one half at corner {corner.name} ({corner.vdd:g} V, {corner.temp:g} C)",
        "sizes: " + ", ".join(f"{key}={value:g}" for key, value in sizes.items()),
        "",
        device_table(point),
        "",
        comparison_table(figures.compare(bench)),
        "",
        f"Equation 2: p1 = {mine['pole_1'] / 1e6:.2f} MHz, p2 = {mine['pole_2'] / 1e9:.2f} GHz, "
        f"A = gm2 (RC||RF) = {mine['loop_gain']:.2f}, Cin = {mine['c_in'] * 1e15:.1f} fF, "
        f"Cout = {mine['c_out'] * 1e15:.1f} fF, closed loop at DC {mine['closed_loop_dc']:.1f} Ohm",
        f"Flicker share of the hand noise power at 10 MHz: {100 * mine['flicker_share_10m']:.2f} %",
        "Noise averages run on the 10 MHz step grid up to the ngspice bandwidth.",
        "",
        expressions(),
        "",
        "Differential hand figures (Zt = 2 Zt_half, In = In_half / sqrt(2), noise to the nodal bandwidth):",
    ]
    differential = figures.hand_figures(sizes, corner)
    text.append(", ".join(f"{key} = {value:.3g}" for key, value in differential.items()))
    return "\n".join(text)


def mosfet_table(point):
    lines = ["| device | units | Id mA | gm mS | gds uS | drain C fF | sid 1e-24 A2/Hz | cigid | mig Ohm |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, label in (("mp", "HV PMOS injection"), ("mn", "HV NMOS sink")):
        m = point["mosfets"][name]
        drain = m["cdd"] + m["cgdol"] + m["cjd"]
        lines.append(f"| {label} | {m['units']} | {m['units'] * abs(m['ide']) * 1e3:.3f} "
                     f"| {m['units'] * m['gm'] * 1e3:.2f} | {m['units'] * m['gds'] * 1e6:.2f} "
                     f"| {m['units'] * drain * 1e15:.1f} | {m['units'] * m['sid'] * 1e24:.2f} "
                     f"| {m['cigid']:.3f} | {m['mig'] / m['units']:.1f} |")
    return "\n".join(lines)


def core_report(bench, corner, code):
    """Hand figures of the follower core against one op, one .ac and one .noise of the core bench."""
    point = bench["point"]
    estimate = follower.dc_estimate(point)
    mine = figures.core_hand(point, bench["ac_frequency"], bench["noise_frequency"], stop=bench["bandwidth"])
    vce = "\n".join(["| device | hand V | ngspice V |", "|---|---|---|"]
                    + [f"| {name} | {estimate['vce'][name]:.3f} | {point['ngspice']['vce'][name]:.3f} |"
                       for name in follower.HBTS])
    return "\n".join([
        f"Hand analysis of the follower core at corner {corner.name} ({corner.vdd:g} V, {corner.temp:g} C), "
        f"trim code {code}",
        "sizes: " + ", ".join(f"{key}={value:g}" for key, value in point["sizes"].items()),
        "",
        device_table(point, follower.HBTS),
        "",
        mosfet_table(point),
        "",
        comparison_table(figures.compare_core(bench)),
        "",
        vce,
        "",
        f"A = gm2 (RC||RF) = {mine['loop_gain']:.2f}, Equation 2: p1 = {mine['pole_1_ghz'] * 1e3:.2f} MHz, "
        f"p2 = {mine['pole_2_ghz']:.2f} GHz",
        f"Flicker share of the hand noise power at 10 MHz: {100 * mine['flicker_share_10m']:.2f} %",
        "Figures are differential (Zt = 2 Zt_half, In = In_half / sqrt(2)). Noise averages run on the "
        "10 MHz step grid up to the ngspice bandwidth.",
        "",
        expressions(),
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimtrimbias.hand.report",
                                     description="hand analysis of the Darlington half against ngspice")
    parser.add_argument("--corner", default="tt", help="corner name from the limits file")
    parser.add_argument("--core", action="store_true", help="the follower core at core.SIZES instead of the plain half")
    parser.add_argument("--code", type=int, default=16, help="trim code of the follower core")
    arguments = parser.parse_args(argv)
    try:
        corner = ngspice.corner(arguments.corner)
        if arguments.core:
            bench = figures.simulate_core(dict(core.SIZES), corner, arguments.code)
            print(core_report(bench, corner, arguments.code))
        else:
            print(report(corner=corner))
    except (half.HandError, ngspice.SimulationError) as error:
        print(f"hand report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
