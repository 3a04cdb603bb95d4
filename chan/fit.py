#!/usr/bin/env python3
"""Fit the DQ/DQS channel ladder and write chan/channel.spice."""

import argparse
import pathlib

import numpy as np

Z0 = 50.0
F_REF = 800e6
SKIN_DB = 6.0
DIELECTRIC_DB = 4.0
TOTAL_DB = SKIN_DB + DIELECTRIC_DB
# Taken as the group delay at 800 MHz. The pulse peak arrives later
# because the loss itself adds dispersion.
FLIGHT_TIME = 0.8e-9
# A route with this much skin loss has several ohms at DC. 5 ohm puts the
# skin corner near 2 MHz and moves the DC levels at the far pad by 2.5%.
R_DC = 5.0

# Lossless delay kept in the ladder, the rest goes to the T line. Twenty
# sections stay within 0.1 dB of the distributed line up to 1.6 GHz.
SECTIONS = 20
LADDER_DELAY = 0.2e-9

# Dielectric band edges of the constant loss tangent
DIELECTRIC_LOW = 10e6
DIELECTRIC_HIGH = 20e9

# Pole grids of the two branch networks (rad/s)
SKIN_POLES = 2 * np.pi * np.logspace(6.3, 11.0, 10)
DIELECTRIC_POLES = 2 * np.pi * np.logspace(7.0, 10.5, 8)

NEPER_DB = 20 / np.log(10)
HERE = pathlib.Path(__file__).resolve().parent
NETLIST = HERE / "channel.spice"


def nnls(matrix, target, iterations=200):
    """Lawson-Hanson non-negative least squares."""
    columns = matrix.shape[1]
    x = np.zeros(columns)
    active = np.zeros(columns, dtype=bool)
    for _ in range(iterations):
        gradient = matrix.T @ (target - matrix @ x)
        free = ~active & (gradient > 1e-12 * np.abs(gradient).max())
        if not free.any():
            break
        active[np.argmax(np.where(free, gradient, -np.inf))] = True
        while True:
            z = np.zeros(columns)
            z[active] = np.linalg.lstsq(matrix[:, active], target, rcond=None)[0]
            if (z[active] > 0).all():
                x = z
                break
            negative = active & (z <= 0)
            step = np.min(x[negative] / (x[negative] - z[negative]))
            x = x + step * (z - x)
            active &= x > 1e-15
    return x


# Distributed line per whole route

def skin_impedance(omega, corner):
    # Rdc below the corner, (1 + j) sqrt(f) above it, causal throughout
    return R_DC * np.sqrt(1 + 1j * omega / corner)


def dielectric_admittance(omega, delta_c):
    # Wideband Debye, so the loss tangent is flat between the band edges
    low = 2 * np.pi * DIELECTRIC_LOW
    high = 2 * np.pi * DIELECTRIC_HIGH
    spread = np.log((high + 1j * omega) / (low + 1j * omega)) / np.log(high / low)
    return 1j * omega * delta_c * spread


def initial_sizes(total_db=TOTAL_DB):
    """Skin and dielectric strengths from the low-loss formulas at 800 MHz, split as 6 to 4."""
    share = total_db / TOTAL_DB
    r_ref = 2 * Z0 * SKIN_DB * share / NEPER_DB
    g_ref = 2 * DIELECTRIC_DB * share / NEPER_DB / Z0
    omega = 2 * np.pi * F_REF
    corner = omega * 2 * (R_DC / r_ref) ** 2
    for _ in range(50):
        corner *= (skin_impedance(omega, corner).real / r_ref) ** 2
    unit = dielectric_admittance(omega, 1.0).real
    return corner, g_ref / unit


def abcd_line(z_series, y_shunt):
    gamma = np.sqrt(z_series * y_shunt)
    zc = np.sqrt(z_series / y_shunt)
    a = np.cosh(gamma)
    return a, zc * np.sinh(gamma), np.sinh(gamma) / zc, a


def s21(abcd, r_source=Z0, r_load=Z0):
    """S21 as 2 v(far)/v(src) between resistive ends."""
    a, b, c, d = abcd
    return 2 * r_load / (a * r_load + b + c * r_source * r_load + d * r_source)


def target_abcd(omega, corner, delta_c, l_inf, c_inf):
    z = 1j * omega * l_inf + skin_impedance(omega, corner)
    y = 1j * omega * c_inf + dielectric_admittance(omega, delta_c)
    return abcd_line(z, y)


def group_delay(response, omega):
    phase = np.unwrap(np.angle(response))
    return -np.gradient(phase, omega)


def solve_target(total_db=TOTAL_DB):
    """Lossless delay and loss scale so the distributed line meets 0.8 ns and the loss.

    The 6 dB and 4 dB come from the low-loss formulas, which read about 1%
    high on a line this lossy, so both parts are scaled together.
    """
    corner, delta_c = initial_sizes(total_db)
    omega = 2 * np.pi * F_REF * np.array([0.99, 1.0, 1.01])
    scale = 1.0
    tau = FLIGHT_TIME
    for _ in range(30):
        def delay_at(t):
            h = s21(target_abcd(omega, corner / scale ** 2, scale * delta_c, Z0 * t, t / Z0))
            return group_delay(h, omega)[1]

        low, high = 0.0, 2 * FLIGHT_TIME
        for _ in range(60):
            mid = 0.5 * (low + high)
            if delay_at(mid) > FLIGHT_TIME:
                high = mid
            else:
                low = mid
        tau = 0.5 * (low + high)
        h = s21(target_abcd(omega[1:2], corner / scale ** 2, scale * delta_c, Z0 * tau, tau / Z0))
        loss = -20 * np.log10(abs(h[0]))
        scale *= 10 ** ((total_db - loss) / 20 / 2.5)
        if abs(loss - total_db) < 1e-5:
            break
    return {"skin_corner": corner / scale ** 2, "delta_c": scale * delta_c,
            "scale": scale, "tau_lossless": tau}


# Branch networks

def fit_skin(corner):
    """Rdc plus parallel R-L pairs in series, fitted to the skin impedance."""
    omega = 2 * np.pi * np.logspace(5, 10.3, 300)
    target = skin_impedance(omega, corner) - R_DC
    weight = 1 / np.abs(skin_impedance(omega, corner))
    basis = np.column_stack([1j * omega / (1j * omega + p) for p in SKIN_POLES])
    matrix = np.vstack([(basis * weight[:, None]).real, (basis * weight[:, None]).imag])
    rhs = np.concatenate([(target * weight).real, (target * weight).imag])
    resistance = nnls(matrix, rhs)
    keep = resistance > 1e-6
    return resistance[keep], resistance[keep] / SKIN_POLES[keep]


def fit_dielectric(delta_c):
    """Series R-C branches fitted to the dielectric admittance."""
    omega = 2 * np.pi * np.logspace(6.5, 10.3, 300)
    target = dielectric_admittance(omega, delta_c)
    weight = 1 / np.abs(target)
    basis = np.column_stack([1j * omega / (1j * omega + p) for p in DIELECTRIC_POLES])
    matrix = np.vstack([(basis * weight[:, None]).real, (basis * weight[:, None]).imag])
    rhs = np.concatenate([(target * weight).real, (target * weight).imag])
    conductance = nnls(matrix, rhs)
    keep = conductance > 1e-9
    return 1 / conductance[keep], conductance[keep] / DIELECTRIC_POLES[keep]


def skin_network(omega, resistance, inductance):
    z = np.full(omega.shape, R_DC, dtype=complex)
    for r, l in zip(resistance, inductance):
        z += 1j * omega * l * r / (r + 1j * omega * l)
    return z


def dielectric_network(omega, resistance, capacitance):
    y = np.zeros(omega.shape, dtype=complex)
    for r, c in zip(resistance, capacitance):
        y += 1j * omega * c / (1 + 1j * omega * r * c)
    return y


def build_model(total_db=TOTAL_DB, shunt=None):
    """Ladder and T line fitted to the route; shunt = (farads, seconds before the far end) adds
    a capacitor on the T line after the fit, so the route itself keeps its loss and delay."""
    target = solve_target(total_db)
    skin_r, skin_l = fit_skin(target["skin_corner"])
    diel_r, diel_c = fit_dielectric(target["delta_c"])
    tau = target["tau_lossless"]
    model = {
        "target": target,
        "skin_r": skin_r, "skin_l": skin_l,
        "diel_r": diel_r, "diel_c": diel_c,
        "l_ladder": Z0 * LADDER_DELAY, "c_ladder": LADDER_DELAY / Z0,
        "td": tau - LADDER_DELAY,
        "total_db": total_db,
    }

    # The short ladder loses a little more than the distributed line, so
    # scale both networks together to land on the loss again.
    for _ in range(20):
        loss = -20 * np.log10(abs(model_s21([F_REF], model)[0]))
        if abs(loss - total_db) < 1e-6:
            break
        factor = 10 ** ((total_db - loss) / 20 / 2.5)
        model["skin_r"] = model["skin_r"] * factor
        model["skin_l"] = model["skin_l"] * factor
        model["diel_r"] = model["diel_r"] / factor
        model["diel_c"] = model["diel_c"] * factor
        model["trim"] = model.get("trim", 1.0) * factor

    # Trim the T line so the model itself has the flight time
    omega = 2 * np.pi * F_REF * np.array([0.99, 1.0, 1.01])
    delay = group_delay(model_s21(omega / (2 * np.pi), model), omega)[1]
    model["td"] += FLIGHT_TIME - delay

    if shunt is not None:
        capacitance, before_far = shunt
        if not capacitance > 0:
            raise ValueError(f"the shunt capacitor must be positive, not {capacitance}")
        if not 0 < before_far < model["td"]:
            raise ValueError(f"the shunt must sit on the T line, 0 to {model['td'] * 1e12:.0f} ps "
                             f"before the far end, not {before_far * 1e12:g} ps")
        model["shunt"] = (capacitance, before_far)
    return model


def model_abcd(omega, model, sections=None):
    """Pi sections (half shunt at each end) followed by the T line."""
    sections = sections or SECTIONS
    z = (1j * omega * model["l_ladder"]
         + skin_network(omega, model["skin_r"], model["skin_l"])) / sections
    y = (1j * omega * model["c_ladder"]
         + dielectric_network(omega, model["diel_r"], model["diel_c"])) / sections
    one = np.ones_like(z)
    a, b, c, d = one, 0 * one, y / 2, one
    for k in range(sections):
        shunt = y if k < sections - 1 else y / 2
        sa, sb, sc, sd = 1 + z * shunt, z, shunt, one
        a, b, c, d = a * sa + b * sc, a * sb + b * sd, c * sa + d * sc, c * sb + d * sd
    pieces = [(model["td"], None)]
    if "shunt" in model:
        capacitance, before_far = model["shunt"]
        pieces = [(model["td"] - before_far, capacitance), (before_far, None)]
    for delay, capacitance in pieces:
        theta = omega * delay
        ta, tb, tc, td = np.cos(theta), 1j * Z0 * np.sin(theta), 1j * np.sin(theta) / Z0, np.cos(theta)
        a, b, c, d = a * ta + b * tc, a * tb + b * td, c * ta + d * tc, c * tb + d * td
        if capacitance is not None:
            y = 1j * omega * capacitance
            a, c = a + b * y, c + d * y
    return a, b, c, d


def model_s21(frequency, model):
    return s21(model_abcd(2 * np.pi * np.asarray(frequency, dtype=float), model))


def target_s21(frequency, model):
    t = model["target"]
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    tau = t["tau_lossless"]
    return s21(target_abcd(omega, t["skin_corner"], t["delta_c"], Z0 * tau, tau / Z0))


def loss_split(frequency, model):
    """Skin and dielectric loss in dB by the low-loss formulas."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    r = skin_network(omega, model["skin_r"], model["skin_l"]).real
    g = dielectric_network(omega, model["diel_r"], model["diel_c"]).real
    return NEPER_DB * r / (2 * Z0), NEPER_DB * g * Z0 / 2


# Netlist

def spice_number(value):
    for suffix, scale in (("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale * 0.999:
            return f"{value / scale:.6g}{suffix}"
    return f"{value:.6g}"


def shunt_lines(model, node, label, share):
    """Shunt capacitance and dielectric branches carrying a share of the ladder."""
    lines = [f"Cext{label} {node} 0 {spice_number(model['c_ladder'] * share)}"]
    for j, (r, c) in enumerate(zip(model["diel_r"], model["diel_c"]), start=1):
        lines.append(f"Rdiel{label}_{j} {node} d{label}_{j} {spice_number(r / share)}")
        lines.append(f"Cdiel{label}_{j} d{label}_{j} 0 {spice_number(c * share)}")
    return lines


def netlist(model, command="chan/fit.py"):
    n = SECTIONS
    lines = [
        f"* DQ/DQS channel, generated by {command} (edit the script, not this file)",
        "",
        ".subckt channel near far",
        "* half shunt at the near end",
    ]
    lines += shunt_lines(model, "near", 0, 0.5 / n)
    node_in = "near"
    for k in range(1, n + 1):
        lines.append("")
        lines.append(f"* section {k}")
        lines.append(f"Lext{k} {node_in} s{k}_0 {spice_number(model['l_ladder'] / n)}")
        previous = f"s{k}_0"
        pairs = list(zip(model["skin_r"], model["skin_l"]))
        for j, (r, l) in enumerate(pairs, start=1):
            node = f"s{k}_{j}"
            lines.append(f"Rskin{k}_{j} {previous} {node} {spice_number(r / n)}")
            lines.append(f"Lskin{k}_{j} {previous} {node} {spice_number(l / n)}")
            previous = node
        shunt = f"n{k}"
        lines.append(f"Rdc{k} {previous} {shunt} {spice_number(R_DC / n)}")
        lines += shunt_lines(model, shunt, k, (0.5 if k == n else 1.0) / n)
        node_in = shunt
    lines += ["", "* rest of the flight time"]
    if "shunt" in model:
        capacitance, before_far = model["shunt"]
        lines += [
            f"Tflight {node_in} 0 tshunt 0 z0=50 td={spice_number(model['td'] - before_far)} rel=10",
            f"Cshunt tshunt 0 {spice_number(capacitance)}  ; discontinuity, {before_far * 1e12:g} ps before the far end",
            f"Tflight_far tshunt 0 far 0 z0=50 td={spice_number(before_far)} rel=10",
        ]
    else:
        lines.append(f"Tflight {node_in} 0 far 0 z0=50 td={spice_number(model['td'])} rel=10")
    lines += [
        ".ends channel",
        "",
        ".subckt dqchan near far",
        "Cpad_near near 0 200f  ; pad and ESD capacitance, controller end",
        "Xroute near far channel",
        "Cpad_far far 0 200f  ; pad and ESD capacitance, DRAM end",
        ".ends dqchan",
        "",
    ]
    return "\n".join(lines)


def summary(model):
    t = model["target"]
    rows = [
        f"lossless delay of the target line = {t['tau_lossless'] * 1e12:.1f} ps",
        f"loss scale from 6 + 4 dB sizing = {t['scale']:.4f}, ladder trim = {model.get('trim', 1.0):.4f}",
        f"ladder delay = {LADDER_DELAY * 1e12:.0f} ps, T line td = {model['td'] * 1e12:.1f} ps",
        f"skin pairs = {len(model['skin_r'])}, dielectric branches = {len(model['diel_r'])}",
    ]
    frequency = np.array([100e6, 400e6, 800e6, 1.6e9, 3.2e9])
    h = model_s21(frequency, model)
    g = target_s21(frequency, model)
    skin, diel = loss_split(frequency, model)
    for f, hm, gm, s, dl in zip(frequency, h, g, skin, diel):
        rows.append(f"{f / 1e6:6.0f} MHz  model {-20 * np.log10(abs(hm)):6.2f} dB"
                    f"  target {-20 * np.log10(abs(gm)):6.2f} dB  skin {s:5.2f}  dielectric {dl:5.2f}")
    omega = 2 * np.pi * F_REF * np.array([0.99, 1.0, 1.01])
    delay = group_delay(model_s21(omega / (2 * np.pi), model), omega)[1]
    rows.append(f"model group delay at 800 MHz = {delay * 1e12:.1f} ps")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="print the summary only")
    parser.add_argument("--loss-db", type=float, default=TOTAL_DB,
                        help="route loss at 800 MHz, split 6 to 4 between skin and dielectric")
    parser.add_argument("--shunt-pf", type=float, help="capacitor to ground on the route, in pF")
    parser.add_argument("--shunt-ps", type=float,
                        help="flight time from that capacitor to the far end, in ps")
    parser.add_argument("--out", type=pathlib.Path, help="netlist to write (default chan/channel.spice)")
    args = parser.parse_args()
    if (args.shunt_pf is None) != (args.shunt_ps is None):
        parser.error("--shunt-pf and --shunt-ps go together")
    if not 0 < args.loss_db < 40:
        parser.error(f"--loss-db {args.loss_db} is outside 0 to 40 dB")
    shunt = None if args.shunt_pf is None else (args.shunt_pf * 1e-12, args.shunt_ps * 1e-12)
    try:
        model = build_model(args.loss_db, shunt)
    except ValueError as problem:
        parser.error(str(problem))
    print(summary(model))
    if args.check:
        return

    # a variant names its own options in the title line
    command = "chan/fit.py"
    if args.loss_db != TOTAL_DB:
        command += f" --loss-db {args.loss_db:g}"
    if shunt is not None:
        command += f" --shunt-pf {args.shunt_pf:g} --shunt-ps {args.shunt_ps:g}"
    if command != "chan/fit.py" and args.out is None:
        parser.error("a variant of the channel needs --out, so chan/channel.spice stays the specification's")
    path = args.out or NETLIST
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(model, command))
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
