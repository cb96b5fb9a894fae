#!/usr/bin/env python3
"""Writes the Liberty cases of `sileak check` (tests/cases/check/*.lib) from a hand calculation. Every
.lib of the folder is generated: edit this file and run it again, never the libraries.

The netlists of tests/cases/check/resistors hold resistors only, so each state's leakage is V^2/R summed
over the resistors that the state puts across vdd (1.8 V). Each library holds those values in nW (its
leakage_power_unit), with at most one state moved: for the two bounds of check (the architecture,
section 5, "Check decks"; DR18) a value just inside (0.99) and just past (1.01) the bound, on its
percentage side (a state of large P) and on its floor side (!A&!B&!C, 3.24 pW).

The header is that of a library written by sileak char or scale (units, voltage_map, operating
conditions in the kit's naming, the netlist kind); its first comment says which wrote it, and each
cell's origin comment, which sets the bound check holds that cell to, says the same unless a case
says otherwise. cell_leakage_power is the mean of the library's own states unless a case moves it.
Run from the repository's root when a case changes: python3 tests/cases/check/make_libs.py
"""
import os

VDD = 1.8
HERE = os.path.dirname(os.path.abspath(__file__))

# Hand calculation, W. nand3_1: VPWR-VGND 1 TOhm; A, B, C to VGND 1, 2, 4 GOhm. inv_8: VPWR-VGND 2 TOhm;
# A to VGND 0.5 GOhm. A state's inputs are listed first input most significant, as char writes them.
def nand3_states():
    rows = []
    for s in range(8):
        a, b, c = (s >> 2) & 1, (s >> 1) & 1, s & 1
        p = VDD ** 2 / 1e12 + a * VDD ** 2 / 1e9 + b * VDD ** 2 / 2e9 + c * VDD ** 2 / 4e9
        when = "&".join(("" if v else "!") + n for n, v in zip("ABC", (a, b, c)))
        rows.append([when, p])
    return rows


def inv8_states():
    return [["!A", VDD ** 2 / 2e12], ["A", VDD ** 2 / 2e12 + VDD ** 2 / 0.5e9]]


# The two bounds, as W: char's deck-hygiene bound and P1's bound for scale.
def char_bound(p):
    return max(0.01 * p, 0.2e-12 * VDD)


def scale_bound(p):
    return max(0.05 * p, 20e-12 * VDD)


PG_PINS = """        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
"""

INPUT_PIN = """        pin ("%s") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
"""

OUTPUT_PIN = """        pin ("Y") {
            direction : "output";
            function : "%s";
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
"""

# cell: (area from the kit's LEF as char writes it, inputs, function)
CELLS = {
    "nand3_1": (5.0048, "ABC", "(!A) | (!B) | (!C)"),
    "inv_8": (11.2608, "A", "(!A)"),
}


def nw(w):
    return "%.10g" % (w * 1e9)


MODEL = "build/lib/extracted/leakage_model.json"


def origin(writer, kind, temp):
    """A cell's origin comment as sileak char and scale write it."""
    if writer == "scale":
        return "origin: sileak scale; %s netlist; model %s, fitted at 25, 85, 125 C; written at %g C" % (
            kind, MODEL.replace("extracted", kind), temp)
    return "origin: sileak %s; %s netlist; ngspice runs at %g C" % (writer, kind, temp)


def cell_text(short, states, note, source=None, leakage="mean"):
    """source: the origin comment, or None for none; leakage: "mean", None to leave cell_leakage_power out,
    or a value in W."""
    area, inputs, function = CELLS[short]
    out = ['    cell ("sky130_fd_sc_hd__%s") {' % short]
    if source is not None:
        out.append("        /* %s */" % source)
    out += ["        /* %s */" % note, "        area : %s;" % area]
    if leakage == "mean":
        leakage = sum(p for _, p in states) / len(states)
    if leakage is not None:
        out.append("        cell_leakage_power : %s;" % nw(leakage))
    for when, p in states:
        out += ["        leakage_power () {", "            value : %s;" % nw(p), '            when : "%s";' % when,
                "        }"]
    text = "\n".join(out) + "\n" + PG_PINS
    for pin in inputs:
        text += INPUT_PIN % pin
    return text + OUTPUT_PIN % function + "    }\n"


def header(writer, temp, about, kind="extracted", header_kind="same", nom_temp=None, oc_temp=None, nom_volt=1.8,
           oc_volt=1.8):
    """header_kind: the kind the header comment names ("same": kind; None: no such comment). nom_temp and
    oc_temp default to temp."""
    corner = "tt_%03dC_1v80" % temp
    header_kind = kind if header_kind == "same" else header_kind
    kind_line = "" if header_kind is None else "\n    /* Netlist kind: %s */" % header_kind
    return """library ("sileak_sky130_fd_sc_hd_%s__%s") {
    /* Generated by tests/cases/check/make_libs.py (change that and run it again): hand-calculated leakage of the resistor netlists in tests/cases/check/resistors, in the form of a library written by sileak %s. %s */%s
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    slew_derate_from_library : 1.0000000000;
    in_place_swap_mode : "match_footprint";
    capacitive_load_unit (1.0000000000, "pf");
    nom_process : 1;
    nom_temperature : %g;
    nom_voltage : %g;
    voltage_map ("VSS", 0);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    operating_conditions ("%s") {
        process : 1;
        temperature : %g;
        voltage : %g;
    }
    default_operating_conditions : "%s";
""" % (kind, corner, writer, about, kind_line, temp if nom_temp is None else nom_temp, nom_volt, corner,
       temp if oc_temp is None else oc_temp, oc_volt, corner)


def library(name, writer, temp, about, cells, kind="extracted", source="same", **head):
    """cells: (short name, states, note) or (short name, states, note, cell_leakage_power as cell_text takes
    it). source: each cell's origin comment ("same": as writer, kind and temp give it; None: none)."""
    text = header(writer, temp, about, kind, **head)
    if source == "same":
        source = origin(writer, kind, temp)
    for cell in cells:
        short, states, note = cell[:3]
        text += cell_text(short, states, note, source, *cell[3:])
    with open(os.path.join(HERE, name + ".lib"), "w") as f:
        f.write(text + "}\n")


def moved(states, when, to):
    """The states with `when` set to `to` (W); the rest as calculated."""
    out = [list(s) for s in states]
    hit = [s for s in out if s[0] == when]
    assert len(hit) == 1
    hit[0][1] = to
    return out


NAND_NOTE = "resistors only: state s (A most significant) draws 3.24 pW + s x 810 pW"
INV_NOTE = "resistors only: !A 1.62 pW, A 6481.62 pW"


def netlist_and_corner(n3):
    """Libraries of another netlist kind or corner than the run's, each with every value as calculated."""
    exact = "Every value as calculated."
    cells = [("nand3_1", n3, NAND_NOTE)]
    library("plain_nand3", "char", 25, "Of the plain netlist. " + exact, cells, kind="plain")
    library("kind_header_plain", "char", 25, "Its name is of the extracted netlist, its header comment of the plain one.",
            cells, header_kind="plain")
    library("kind_header_missing", "char", 25, "Its header comment names no netlist kind.", cells, header_kind=None)
    library("kind_origin_plain", "char", 25, "Its cell's origin comment is of the plain netlist.", cells,
            source=origin("char", "plain", 25))
    # 25.5 C and 1.81 V are the nearest values a writer would not round to the corner's own
    library("nom_temperature_25p5", "char", 25, "nom_temperature 25.5 in a corner of 25 C.", cells, nom_temp=25.5)
    library("oc_temperature_25p5", "char", 25, "operating_conditions temperature 25.5 in a corner of 25 C.", cells,
            oc_temp=25.5)
    library("nom_voltage_1v81", "char", 25, "nom_voltage 1.81 in a corner of 1.8 V.", cells, nom_volt=1.81)
    library("oc_voltage_1v81", "char", 25, "operating_conditions voltage 1.81 in a corner of 1.8 V.", cells, oc_volt=1.81)
    library("origin_85", "char", 25, "Its cell's origin comment is at 85 C in a corner of 25 C.", cells,
            source=origin("char", "extracted", 85))


def cell_leakage_power(n3, p):
    """cell_leakage_power held to the mean of the library's own states (deck hygiene) and to the mean of the
    direct states (the cell's own bound), each just inside (0.99) and just past (1.01)."""
    mean = sum(p.values()) / len(p)
    cells = lambda leakage: [("nand3_1", n3, NAND_NOTE, leakage)]
    library("cell_leakage_zero", "char", 25, "cell_leakage_power is 0.", cells(0.0))
    library("cell_leakage_missing", "char", 25, "cell_leakage_power is left out.", cells(None))
    # Against the library's own mean: a scale library with every state as calculated, so the direct mean
    # is the same and P1's bound (5 x this one) leaves it inside.
    for where, k in (("inside", 0.99), ("past", -1.01)):
        to = mean + k * char_bound(mean)
        library("cell_leakage_own_" + where, "scale", 150, "cell_leakage_power %s nW, %g x the deck-hygiene bound "
                "(%.6g pW) off the mean of the states." % (nw(to), k, char_bound(mean) * 1e12), cells(to))
    # Against the direct mean: inv_8's states moved up, each inside its own bound, so that their mean (the
    # library's cell_leakage_power) lies 0.99 and 1.01 of the cell's bound above the direct mean. With P1's
    # bound !A goes up 0.99 of its 36 pA x vdd floor and A the rest; with the deck-hygiene bound only A
    # moves, and past the limit A is just past its own bound too (the floor is too small to share it).
    inv = dict(inv8_states())
    inv_mean = sum(inv.values()) / 2
    for writer, temp, bound in (("scale", 150, scale_bound), ("char", 25, char_bound)):
        for where, k in (("inside", 0.99), ("past", 1.01)):
            low = 0.99 * bound(inv["!A"]) if writer == "scale" else 0.0
            high = 2 * k * bound(inv_mean) - low
            states = [["!A", inv["!A"] + low], ["A", inv["A"] + high]]
            about = ("!A moved up %.6g pW, A %.6g pW (%.4g x its bound): their mean %g x the bound (%.6g pW) above "
                     "the direct mean." % (low * 1e12, high * 1e12, high / bound(inv["A"]), k, bound(inv_mean) * 1e12))
            library("cell_leakage_direct_%s_%s" % (writer, where), writer, temp, about, [("inv_8", states, INV_NOTE)])


def origins(n3, p):
    """Each cell's origin comment: missing, garbled, and the two sides of a merge of char's and scale's."""
    cells = [("nand3_1", n3, NAND_NOTE)]
    library("origin_missing", "char", 25, "Its cell has no origin comment.", cells, source=None)
    library("origin_garbled", "char", 25, "Its cell's origin comment names sileak chain.", cells,
            source=origin("chain", "extracted", 25))
    # scale's nand3_1 (A&B&C 0.99 of P1's bound below, as scale_percent_inside) and char's inv_8 (A 0.99 and
    # 1.01 of the deck-hygiene bound above), both at 150 C, for merge in either order
    big = "A&B&C"
    to = p[big] - 0.99 * scale_bound(p[big])
    library("merge_scale_nand3", "scale", 150, "%s moved to %s nW, 0.99 x P1's bound below." % (big, nw(to)),
            [("nand3_1", moved(n3, big, to), NAND_NOTE)])
    inv = dict(inv8_states())
    for where, k in (("inside", 0.99), ("past", 1.01)):
        to = inv["A"] + k * char_bound(inv["A"])
        library("merge_char_inv8_" + where, "char", 150, "A moved to %s nW, %g x the deck-hygiene bound above." % (
            nw(to), k), [("inv_8", moved(inv8_states(), "A", to), INV_NOTE)])


def main():
    n3 = nand3_states()
    p = dict(n3)
    big, small = "A&B&C", "!A&!B&!C"
    # Each bound on each side, 0.99 and 1.01 of it; char's cases above the direct value on the
    # percentage side and below on the floor side, scale's the other way round, so both signs are met.
    cases = [
        ("char", 25, "char_percent", big, +1, char_bound),
        ("char", 25, "char_floor", small, -1, char_bound),
        ("scale", 150, "scale_percent", big, -1, scale_bound),
        ("scale", 150, "scale_floor", small, +1, scale_bound),
    ]
    for writer, temp, base, when, sign, bound in cases:
        for where, k in (("inside", 0.99), ("past", 1.01)):
            to = p[when] + sign * k * bound(p[when])
            about = "%s moved from %s to %s nW, %s x its bound (%.6g pW) %s." % (
                when, nw(p[when]), nw(to), k, bound(p[when]) * 1e12, "above" if sign > 0 else "below")
            library("%s_%s" % (base, where), writer, temp, about,
                    [("nand3_1", moved(n3, when, to), NAND_NOTE)])
            # the plain twins of two of them, for a run of each kind in one report
            if (base, where) in (("char_percent", "past"), ("scale_floor", "inside")):
                library("plain_%s_%s" % (base, where), writer, temp, about,
                        [("nand3_1", moved(n3, when, to), NAND_NOTE)], kind="plain")
    # The population cases: every value as calculated.
    exact = "Every value as calculated."
    library("both_cells", "char", 25, exact, [("nand3_1", n3, NAND_NOTE), ("inv_8", inv8_states(), INV_NOTE)])
    library("nand3_only", "char", 25, exact, [("nand3_1", n3, NAND_NOTE)])
    library("missing_state", "char", 25, "Every value as calculated; the leakage_power group of A&!B&C is left out.",
            [("nand3_1", [s for s in n3 if s[0] != "A&!B&C"], NAND_NOTE)])
    # A header that says neither writer, over a cell whose origin is char's.
    library("no_writer", "nobody", 25, exact, [("nand3_1", n3, NAND_NOTE)], source=origin("char", "extracted", 25))
    # A value that is not a number: nand3_1's A&!B&C written 4.05324x.
    library("bad_value", "char", 25, "A&!B&C's value is not a number.", [("nand3_1", n3, NAND_NOTE)])
    with open(os.path.join(HERE, "bad_value.lib")) as f:
        text = f.read()
    assert text.count("value : 4.05324;") == 1
    with open(os.path.join(HERE, "bad_value.lib"), "w") as f:
        f.write(text.replace("value : 4.05324;", "value : 4.05324x;"))
    netlist_and_corner(n3)
    cell_leakage_power(n3, p)
    origins(n3, p)
    # A garbled library: both_cells cut inside nand3_1's fourth leakage_power group.
    with open(os.path.join(HERE, "both_cells.lib")) as f:
        text = f.read()
    at = text.index('when : "!A&B&C"')
    with open(os.path.join(HERE, "garbled.lib"), "w") as f:
        f.write(text[:at + 8])


if __name__ == "__main__":
    main()
