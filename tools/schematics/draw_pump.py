#!/usr/bin/env python3
from sheet import Sheet, symbol, um

PORTS = ["vdd", "vss", "up", "upb", "dn", "dnb", "vbn", "en", "out"]
FINGER_UA = 3.125  # a 1.25u/1u PMOS finger, eight to the 25 uA unit


def pump(cell, units, fingers, rsb_length, rsb_kohm, follower_fingers, dummy_cap, routes):
    # Output devices scale with the output current in 25 uA units, the reference side with units.
    scale = fingers / 8
    slices = max(1, fingers // 8)
    current = f"{fingers * FINGER_UA:g} uA"
    nswitch = max(0.3, 2 * scale)
    pswitch = max(0.5, 4 * scale)
    follower = f"{follower_fingers * FINGER_UA:g} uA"
    pair_fingers = max(1, follower_fingers // 2)
    load_fingers = max(1, follower_fingers // 4)

    s = Sheet("draw_pump.py")
    s.ports([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "up"), ("ipin", "upb"), ("ipin", "dn"),
             ("ipin", "dnb"), ("ipin", "vbn"), ("ipin", "en"), ("opin", "out")])

    s.section("ENABLE")
    s.pmos("MIE1", "enb", "en", "vdd", "1u", "0.13u", "enable inverter, static load only")
    s.nmos("MIE2", "enb", "en", "vss", "0.5u", "0.13u", "enable inverter")
    s.pmos("MPU", "pd", "en", "vdd", "0.5u", "0.13u", "pd to vdd when disabled")
    s.nmos("MNP", "na", "enb", "vss", "0.5u", "0.13u", "na and nb to vss when disabled")

    s.section("REFERENCE FROM VBN")
    s.nmos("MR", "rs", "vbn", "vss", um(units), "0.5u", ng=units,
           note=f"{units} x 1u/0.5u: a 1 um finger runs at 0.87 of the tail density, 21.9 uA")
    s.nmos("MRC", "pd", "en", "rs", um(4 * units), "0.13u", ng=units,
           note="cascode and enable, holds MR near the tail's Vds")
    s.pmos("MPD", "pd", "pd", "vdd", um(7 * 1.25 * units), "1u", ng=7 * units,
           note=f"7 fingers a unit, so every 1.25u/1u finger carries {FINGER_UA:g} uA")
    s.pmos("MPC", "na", "pd", "vdd", um(1.25 * fingers), "1u", ng=fingers,
           note=f"{current} into the NMOS bias, same fingers as MPO")

    s.section("NMOS CASCODE BIAS")
    s.resistor("RSB", "rppd", "na", "nb", "0.5u", rsb_length,
               note=f"{rsb_kohm} kOhm: 0.15 V of margin on MNR's drain at {current}")
    s.nmos("MNRC", "nb", "na", "nmid", um(8 * scale), "0.5u", ng=slices, note="wide cascode, low Vdsat")
    s.nmos("MNR", "nmid", "nb", "vss", um(4 * scale), "1u", ng=slices,
           note="L 1u for output resistance, 6.25 uA per um")

    s.section("SINK, STEERED BY UP")
    # The sink and the source always conduct and are steered between out and the dummy node, which the
    # follower holds at out. Switching their sources instead left a slow tail of charge after every pulse.
    s.nmos("MNO", "nom", "nb", "vss", um(4 * scale), "1u", ng=slices, note="same as MNR")
    s.nmos("MNC", "nsw", "na", "nom", um(8 * scale), "0.5u", ng=slices,
           note="cascode keeps the sink flat down to 0.3 of vdd")
    s.nmos("MNSW", "out", "up", "nsw", um(nswitch), "0.13u", ng=slices, note="to out on up")
    s.nmos("MNSX", "dummy", "upb", "nsw", um(nswitch), "0.13u", ng=slices,
           note="same as MNSW, equal gate area on up and upb")

    s.section("SOURCE, STEERED BY DN")
    s.pmos("MPO", "psw", "pd", "vdd", um(1.25 * fingers), "1u", ng=fingers,
           note=f"{current}, L 1u keeps it flat up to 0.65 of vdd")
    s.pmos("MPSW", "out", "dnb", "psw", um(pswitch), "0.13u", ng=slices, note="to out on dn")
    s.pmos("MPSX", "dummy", "dn", "psw", um(pswitch), "0.13u", ng=slices, note="same as MPSW")

    s.section("DUMMY FOLLOWER")
    s.pmos("MFT", "tail", "pd", "vdd", um(1.25 * follower_fingers), "1u", ng=follower_fingers,
           note=f"{follower} tail from pd, off with the pump")
    s.pmos("MFA", "fold", "out", "tail", um(2 * follower_fingers), "0.5u", ng=pair_fingers, b="tail",
           note="PMOS pair, bulk on source for headroom at the top of the window")
    s.pmos("MFB", "dummy", "dummy", "tail", um(2 * follower_fingers), "0.5u", ng=pair_fingers, b="tail",
           note="same as MFA, unity-gain feedback")
    s.nmos("MFLA", "fold", "fold", "vss", um(0.5 * follower_fingers), "1u", ng=load_fingers,
           note="mirror load, L 1u")
    s.nmos("MFLB", "dummy", "fold", "vss", um(0.5 * follower_fingers), "1u", ng=load_fingers,
           note="same as MFLA")
    s.cmim("CD", "dummy", "vss", dummy_cap, dummy_cap,
           note="holds the dummy node while one path alone is steered to out")

    s.section("ESTIMATED WIRE LOAD")
    s.wires(routes)

    s.write(cell)
    symbol(cell, ["up", "upb", "dn", "dnb", "vbn", "en"], ["out"], ["vdd"], ["vss"], PORTS)


# CP_INTEG
# One finger of output against the unit's seven in MPD gives an eighth of the unit.
pump("cp_integ", units=1, fingers=1, rsb_length="91.5u", rsb_kohm=47, follower_fingers=1, dummy_cap="11.5u",
     routes=[("out", 15, "inside the block"), ("pd", 25, "over the PMOS gates"), ("na", 15, ""), ("nb", 15, ""),
             ("enb", 5, ""), ("rs", 3, ""), ("nmid", 3, ""), ("nom", 3, ""), ("nsw", 5, ""), ("psw", 5, ""),
             ("dummy", 20, "to CD"), ("tail", 3, ""), ("fold", 5, "")])

# CP_PROP
pump("cp_prop", units=8, fingers=64, rsb_length="1.16u", rsb_kohm=0.74, follower_fingers=8, dummy_cap="36.5u",
     routes=[("out", 50, "over eight slices"), ("pd", 100, "over 192 PMOS fingers"), ("na", 60, "over eight slices"),
             ("nb", 60, "over eight slices"), ("enb", 10, ""), ("rs", 20, ""), ("nmid", 20, ""), ("nom", 20, ""),
             ("nsw", 40, "over eight slices"), ("psw", 40, "over eight slices"), ("dummy", 60, "to CD"),
             ("tail", 5, ""), ("fold", 10, "")])
