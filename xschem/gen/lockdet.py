"""Lock detector leaves: inverter, window delay unit, NAND2 and the flop."""
from sheet import Sheet, main


def finish(cell, inputs, outputs, loads):
    for net in loads:
        cell.cap(net, "1f")
    cell.pin("io", "vdd", "vss")
    cell.pin("i", *inputs)
    cell.pin("o", *outputs)
    return cell


def flop():
    cell = Sheet("ld_dff")
    cell.note("rising-edge master-slave flop, weak L = 0.3 feedback inverters")
    cell.inv("clk", "ckb", 0.42, 0.84)
    cell.inv("ckb", "ck", 0.42, 0.84)

    # master
    cell.tg("n1", "d", "ckb", "ck", 0.42, 0.84)
    cell.inv("n1", "n2", 0.42, 0.84)
    cell.inv("n2", "n3", 0.42, 0.42, 0.3)
    cell.tg("n1", "n3", "ck", "ckb", 0.42, 0.42)

    # slave
    cell.tg("n4", "n2", "ck", "ckb", 0.42, 0.84)
    cell.inv("n4", "qi", 0.42, 0.84)
    cell.inv("qi", "n5", 0.42, 0.42, 0.3)
    cell.tg("n4", "n5", "ckb", "ck", 0.42, 0.42)

    # outputs
    cell.inv("n4", "q", 0.5, 1.2)
    cell.inv("qi", "qn", 0.5, 1.2)
    return finish(cell, ["clk", "d"], ["q", "qn"], ["n2", "n4", "q", "qn"])


def cells():
    inv = Sheet("ld_inv")
    inv.note("unit inverter")
    inv.inv("a", "y", 0.5, 1.2)

    buffer = Sheet("ld_buf")
    buffer.note("window delay unit tau_buf, about 60 ps at tt")
    buffer.inv("a", "mid", 0.8, 1.9)
    buffer.inv("mid", "y", 0.8, 1.9)

    nand2 = Sheet("ld_nand2")
    nand2.note("a drives the top of the nfet stack")
    nand2.nand2("a", "b", "y", 0.84, 0.84, mid="mid")

    return [
        finish(inv, ["a"], ["y"], ["y"]),
        finish(buffer, ["a"], ["y"], ["mid", "y"]),
        finish(nand2, ["a", "b"], ["y"], ["y"]),
        flop(),
    ]


if __name__ == "__main__":
    main(cells(), __file__)
