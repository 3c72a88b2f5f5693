"""Combiner values for circuits/combiner.sp from the branch load Zm and the drain capacitance."""

import argparse
import math

F0 = 800e6
W0 = 2 * math.pi * F0
LOAD_OHMS = 50.0
CHIREIX_DEGREES = 60.0
SHORTFALL_RESONANCE = 1.7

# lq15, capacitance to substrate at each end
SPIRAL_END_F_PER_H = 20e-15 / 1e-9

# cap_cmim at cap_typ (cornerCAP.lib and capacitors_mod.lib)
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_EDGE_F_PER_UM = 40e-18
CMIM_MAX_AREA_UM2 = 5625.0
BLOCK_SIDE_UM = 74.0


class CmimError(ValueError):
    pass


# Chireix targets

def quarter_wave_ohms(zm):
    return math.sqrt(2 * LOAD_OHMS * zm)


def compensation_siemens(zm, angle_degrees=CHIREIX_DEGREES):
    angle = math.radians(angle_degrees)
    return math.sin(angle) * math.cos(angle) / zm


# cmim

def cmim_farads(side_um):
    return CMIM_AREA_F_PER_UM2 * side_um**2 + CMIM_EDGE_F_PER_UM * 4 * side_um


def cmim_side_um(farads):
    """Side of the square cmim that gives this capacitance."""
    if farads <= 0:
        raise CmimError(f"cmim of {farads * 1e12:.3f} pF: the capacitance must be positive")
    half_edge = 2 * CMIM_EDGE_F_PER_UM / CMIM_AREA_F_PER_UM2
    side = math.sqrt(half_edge**2 + farads / CMIM_AREA_F_PER_UM2) - half_edge
    if side**2 > CMIM_MAX_AREA_UM2:
        largest = cmim_farads(math.sqrt(CMIM_MAX_AREA_UM2))
        raise CmimError(
            f"cmim of {farads * 1e12:.3f} pF needs {side:.2f}u x {side:.2f}u ({side**2:.0f} um^2), "
            f"above the {CMIM_MAX_AREA_UM2:.0f} um^2 of one device ({largest * 1e12:.2f} pF); split it")
    return side


def block_farads():
    return 2 * cmim_farads(BLOCK_SIDE_UM)


# Spiral

def spiral_end_farads(henries):
    return SPIRAL_END_F_PER_H * henries


def spiral_to_ground_ohms(henries, omega=W0):
    """Reactance of an lq15 with one end grounded: L against its end capacitance at the other."""
    return omega * henries / (1 - omega**2 * SPIRAL_END_F_PER_H * henries**2)


# Quarter-wave T

def t_section(z0, c_block):
    """La, the whole shunt capacitance at M and Lb for an exact quarter-wave from drain to OUT.

    The branch is La, the shunt at M, Lb, Lb's end capacitance at N, then the block. The drain end
    of La is left to the drain tuning. Setting the chain's ABCD to [[0, j Z0], [j / Z0, 0]] gives
    Lb from the part after M, then the shunt at M, then La.
    """
    k = SPIRAL_END_F_PER_H

    # w0 Lb - (1 - w0^2 k Lb^2) / (w0 Cblk) = Z0
    quadratic = W0 * k / c_block
    linear = W0
    constant = -(z0 + 1 / (W0 * c_block))
    lb = (-linear + math.sqrt(linear**2 - 4 * quadratic * constant)) / (2 * quadratic)

    # B_M = (1 + k Lb / Cblk) / Z0
    b_m = (1 + k * lb / c_block) / z0

    # w0 La = a / (w0 k Lb + a B_M), a = 1 - w0^2 k Lb^2
    a = 1 - W0**2 * k * lb**2
    la = a / (W0 * k * lb + a * b_m) / W0

    return la, b_m / W0, lb


# Drain tuning

def lagging_inductor(bc, c_node, c_block):
    """Lq, so that the block and Lq to VSS take Bc + w0 Cn from the drain.

    w0 Lq / (1 - w0^2 k Lq^2) - 1 / (w0 Cblk) = 1 / (Bc + w0 Cn)
    """
    k = SPIRAL_END_F_PER_H
    target = 1 / (bc + W0 * c_node) + 1 / (W0 * c_block)
    quadratic = target * W0**2 * k
    return (-W0 + math.sqrt(W0**2 + 4 * quadratic * target)) / (2 * quadratic)


def series_resonant_cap(ls, omega):
    """Cs = (1 - w1^2 k Ls^2) / (w1^2 Ls)"""
    return (1 - omega**2 * SPIRAL_END_F_PER_H * ls**2) / (omega**2 * ls)


def leading_network(bc, c_node):
    """Ls and Cs, series resonant at 1.7 w0, that add Bc - w0 Cn to the drain.

    w0 Ls / (1 - w0^2 k Ls^2) - 1 / (w0 Cs) = -1 / (Bc - w0 Cn)

    The left side falls steadily from 0 as Ls rises to the spiral's self-resonance at w1, so a
    bisection finds the one root.
    """
    shortfall = bc - W0 * c_node
    if shortfall <= 0:
        raise ValueError(
            f"the drain's {c_node * 1e12:.3f} pF already exceeds Bc / w0 = {bc / W0 * 1e12:.3f} pF, "
            "so the leading branch needs an inductor, not Cs and Ls")
    target = -1 / shortfall
    w1 = SHORTFALL_RESONANCE * W0

    def reactance(ls):
        return spiral_to_ground_ohms(ls) - 1 / (W0 * series_resonant_cap(ls, w1))

    low, high = 0.0, 1 / (w1 * math.sqrt(SPIRAL_END_F_PER_H))
    for _ in range(200):
        middle = 0.5 * (low + high)
        if reactance(middle) > target:
            low = middle
        else:
            high = middle
    ls = 0.5 * (low + high)
    return ls, series_resonant_cap(ls, w1)


# Netlist values

def values(zm_ohm, cd_pf):
    """Every value of the combiner for a branch load Zm (ohm) and drain capacitance Cd (pF)."""
    z0 = quarter_wave_ohms(zm_ohm)
    bc = compensation_siemens(zm_ohm)
    c_block = block_farads()

    la, c_m, lb = t_section(z0, c_block)
    ct = c_m - spiral_end_farads(la) - spiral_end_farads(lb)

    c_node = cd_pf * 1e-12 + spiral_end_farads(la)
    lq = lagging_inductor(bc, c_node, c_block)
    ls, cs = leading_network(bc, c_node)

    return {
        "z0_ohm": z0,
        "bc_ms": bc * 1e3,
        "la_nh": la * 1e9,
        "ct_um": cmim_side_um(ct),
        "lb_nh": lb * 1e9,
        "lq_nh": lq * 1e9,
        "ls_nh": ls * 1e9,
        "cs_um": cmim_side_um(cs),
        "ct_pf": ct * 1e12,
        "cm_pf": c_m * 1e12,
        "cn_pf": c_node * 1e12,
        "cs_pf": cs * 1e12,
    }


def netlist(zm_ohm, cd_pf):
    """The text of circuits/combiner.sp for these values."""
    v = values(zm_ohm, cd_pf)
    block = f"cap_cmim w={BLOCK_SIDE_UM:g}u l={BLOCK_SIDE_UM:g}u"
    return f"""\
* combiner: Chireix quarter-wave combiner, 800 MHz, 50 ohm load at OUT

* Written by python3 -m placo.combiner_design --zm {zm_ohm:g} --cd {cd_pf:g} --netlist
* Zm = {zm_ohm:g} ohm, Z0 = {v["z0_ohm"]:.1f} ohm, Bc = {v["bc_ms"]:.2f} mS, Cd = {cd_pf:.2f} pF
* {v["cm_pf"]:.2f} pF at M ({v["ct_pf"]:.2f} pF cmim plus {v["cm_pf"] - v["ct_pf"]:.2f} pF of spiral), Cs = {v["cs_pf"]:.3f} pF

* cmim at most 5625 um^2 per device (DRC MIM.g), so blocks are two 74u x 74u devices in parallel.

.include lq15.sp

.subckt combiner D1 D2 OUT VSS

* leading branch, quarter-wave
XLA1 D1 M1 VSS lq15 l={v["la_nh"]:.2f}n
XCT1 M1 VSS cap_cmim w={v["ct_um"]:.2f}u l={v["ct_um"]:.2f}u
XLB1 M1 N1 VSS lq15 l={v["lb_nh"]:.2f}n
XCB1A N1 OUT {block}
XCB1B N1 OUT {block}

* leading branch, capacitive shortfall
XCS1 D1 P1 cap_cmim w={v["cs_um"]:.2f}u l={v["cs_um"]:.2f}u
XLS1 P1 VSS VSS lq15 l={v["ls_nh"]:.2f}n

* lagging branch, quarter-wave
XLA2 D2 M2 VSS lq15 l={v["la_nh"]:.2f}n
XCT2 M2 VSS cap_cmim w={v["ct_um"]:.2f}u l={v["ct_um"]:.2f}u
XLB2 M2 N2 VSS lq15 l={v["lb_nh"]:.2f}n
XCB2A N2 OUT {block}
XCB2B N2 OUT {block}

* lagging branch, drain inductor
XCQ2A D2 Q2 {block}
XCQ2B D2 Q2 {block}
XLQ2 Q2 VSS VSS lq15 l={v["lq_nh"]:.2f}n

.ends combiner
"""


def reference(zm_ohm, cd_pf):
    """The text of the design values that the combiner bench takes its ideal Chireix reference from."""
    v = values(zm_ohm, cd_pf)
    return f"""\
* Written by python3 -m placo.combiner_design --zm {zm_ohm:g} --cd {cd_pf:g} --reference
* design values of the combiner netlist written with the same arguments

.param zm_design = {zm_ohm:.6g}
.param z0_design = {v["z0_ohm"]!r}
.param bc_design = {v["bc_ms"] * 1e-3!r}
.param cd_design = {cd_pf * 1e-12:.6g}

.csparam zm_design = {{zm_design}}
.csparam z0_design = {{z0_design}}
.csparam bc_design = {{bc_design}}
.csparam cd_design = {{cd_design}}
"""


PRINT_FORMATS = {
    "z0_ohm": ".2f", "bc_ms": ".3f", "la_nh": ".2f", "ct_um": ".2f", "lb_nh": ".2f", "lq_nh": ".2f",
    "ls_nh": ".2f", "cs_um": ".2f", "ct_pf": ".3f", "cm_pf": ".3f", "cn_pf": ".3f", "cs_pf": ".3f",
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--zm", type=float, default=40.0, help="load each branch sees at equal phase (ohm)")
    parser.add_argument("--cd", type=float, default=0.60, help="output-stage drain capacitance (pF)")
    output = parser.add_mutually_exclusive_group()
    output.add_argument("--netlist", action="store_true", help="print the whole of combiner.sp instead")
    output.add_argument("--reference", action="store_true", help="print the design values that the combiner bench includes")
    arguments = parser.parse_args(argv)
    try:
        if arguments.netlist:
            print(netlist(arguments.zm, arguments.cd), end="")
        elif arguments.reference:
            print(reference(arguments.zm, arguments.cd), end="")
        else:
            for name, value in values(arguments.zm, arguments.cd).items():
                print(f"{name} = {value:{PRINT_FORMATS[name]}}")
    except ValueError as error:
        parser.exit(1, f"combiner_design: {error}\n")


if __name__ == "__main__":
    main()
