"""Divider leaves: gates, the p0 tap and the set/reset flop."""
from sheet import Sheet, main


def finish(cell, inputs, outputs, loads=()):
    for net, value in loads:
        cell.cap(net, value)
    cell.pin("io", "vdd", "vss")
    cell.pin("i", *inputs)
    cell.pin("o", *outputs)
    return cell


def dffsr(name):
    cell = Sheet(name, polarity_names=True)
    cell.note("static d flop, rising clk, active-low async set and reset")
    cell.inv("clk", "cb", 0.42, 0.84)
    cell.inv("cb", "c", 0.42, 0.84)
    cell.tg("d", "m", "cb", "c", 0.42, 0.42)
    cell.nand2("m", "rn", "mb", 0.84, 0.84)
    cell.nand2("mb", "sn", "mf", 0.42, 0.42)
    cell.tg("mf", "m", "c", "cb", 0.42, 0.42)
    cell.tg("mb", "s", "c", "cb", 0.42, 0.42)
    cell.nand2("s", "sn", "q", 1.26, 1.26)
    cell.nand2("q", "rn", "qb", 0.84, 0.84)
    cell.tg("qb", "s", "cb", "c", 0.42, 0.42)
    return finish(cell, ["clk", "d", "sn", "rn"], ["q", "qb"],
                  [("m", "0.5f"), ("s", "0.5f"), ("c", "1f"), ("cb", "1f")])


def cells():
    inv = Sheet("div_inv", polarity_names=True)
    inv.note("unit inverter, Wn 0.42 Wp 0.84")
    inv.inv("a", "y", 0.42, 0.84)

    nand2 = Sheet("div_nand2", polarity_names=True)
    nand2.note("nand2, a next to the output")
    nand2.nand2("a", "b", "y", 0.84, 0.84)

    nand3 = Sheet("div_nand3", polarity_names=True)
    nand3.note("nand3")
    nand3.nand3("a", "b", "c", "y", 1.26, 0.84)

    nor2 = Sheet("div_nor2", polarity_names=True)
    nor2.note("nor2")
    nor2.nor2("a", "b", "y", 0.42, 1.26)

    aoi22 = Sheet("div_aoi22", polarity_names=True)
    aoi22.note("y = !(a b + c d)")
    aoi22.aoi22("a", "b", "c", "d", "y", 0.84, 1.26)

    xor2 = Sheet("div_xor2", polarity_names=True)
    xor2.note("xor2 as aoi21 over nor2")
    xor2.nor2("a", "b", "nr", 0.42, 1.26)
    xor2.aoi21("a", "b", "nr", "y", 0.84, 1.26)

    xnor2 = Sheet("div_xnor2", polarity_names=True)
    xnor2.note("xnor2 as oai21 over nand2")
    xnor2.nand2("a", "b", "nd", 0.84, 0.84)
    xnor2.oai21("a", "b", "nd", "y", 0.84, 1.26)

    tap = Sheet("div_tap", polarity_names=True)
    tap.note("p0 tap, three stages 1:2:4, inverting")
    tap.inv("a", "t1", 0.42, 0.84)
    tap.inv("t1", "t2", 0.84, 1.68)
    tap.inv("t2", "y", 1.68, 3.36)

    return [
        finish(inv, ["a"], ["y"]),
        finish(nand2, ["a", "b"], ["y"]),
        finish(nand3, ["a", "b", "c"], ["y"]),
        finish(nor2, ["a", "b"], ["y"]),
        finish(aoi22, ["a", "b", "c", "d"], ["y"]),
        finish(xor2, ["a", "b"], ["y"]),
        finish(xnor2, ["a", "b"], ["y"]),
        finish(tap, ["a"], ["y"], [("t1", "1f"), ("t2", "1f")]),
        dffsr("div_dffsr"),
    ]


if __name__ == "__main__":
    main(cells(), __file__)
