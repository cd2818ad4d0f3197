"""Reference path leaves: buffer inverter, stage-0 copy and the clear delay."""
from divider import finish
from sheet import Sheet, main


def cells():
    inv = Sheet("ref_inv", polarity_names=True)
    inv.note("unit inverter of the reference buffer")
    inv.inv("a", "y", 0.42, 0.84)

    leg = Sheet("ref_nand2", polarity_names=True)
    leg.note("copy of one dco stage leg (nand2 with its band switches), same sizes; must follow dco_leg")
    leg.fet("pfet_01v8", 1.2, 0.15, "u", "sb", "vdd")
    leg.fet("pfet_01v8", 1.2, 0.15, "y", "a", "u")
    leg.fet("pfet_01v8", 1.2, 0.15, "y", "b", "u")
    leg.fet("nfet_01v8_lvt", 0.6, 0.15, "y", "a", "n1")
    leg.fet("nfet_01v8_lvt", 0.6, 0.15, "n1", "b", "n2")
    leg.fet("nfet_01v8_lvt", 0.6, 0.15, "n2", "s", "vss")

    delay = Sheet("ref_dly", polarity_names=True)
    delay.note("inverting delay of the self-timed clear; a short-channel first stage keeps the load on ref_m small")
    delay.inv("a", "d1", 0.42, 0.84)
    for a, y in (("d1", "d2"), ("d2", "d3"), ("d3", "d4"), ("d4", "y")):
        # integer length, so the netlist reads L=1
        delay.inv(a, y, 0.42, 0.84, 1)

    return [
        finish(inv, ["a"], ["y"]),
        finish(leg, ["a", "b", "s", "sb"], ["y"], [("u", "0.1f"), ("n1", "0.1f"), ("n2", "0.1f")]),
        finish(delay, ["a"], ["y"]),
    ]


if __name__ == "__main__":
    main(cells(), __file__)
