"""Counter leaves: TSPC flops, static capture and toggle flops, gates."""
from sheet import Sheet, main


def supply_pins(cell, inputs, outputs):
    cell.pin("io", "vdd", "vss")
    cell.pin("i", *inputs)
    cell.pin("o", *outputs)


def inverter(cell, a, y, wp=1.0, wn=0.5):
    cell.inv(a, y, wn, wp)


def tspc(cell, clk, d, qb):
    # nine devices, qb is the inverted sample of d
    n, p = "nfet_01v8", "pfet_01v8"
    cell.fet(p, 0.84, 0.15, "s1", d, "vdd")
    cell.fet(p, 0.84, 0.15, "a", clk, "s1")
    cell.fet(n, 0.42, 0.15, "a", d, "vss")
    cell.fet(p, 0.84, 0.15, "b", clk, "vdd")
    cell.fet(n, 0.84, 0.15, "b", "a", "s2")
    cell.fet(n, 0.84, 0.15, "s2", clk, "vss")
    cell.fet(p, 1.0, 0.15, qb, "b", "vdd")
    cell.fet(n, 0.84, 0.15, qb, clk, "s3")
    cell.fet(n, 0.84, 0.15, "s3", "b", "vss")


def transmission(cell, on, off, a, y):
    cell.tg(a, y, on, off, 0.42, 0.84)


def master_slave(cell, d):
    inverter(cell, "clk", "clkb")
    transmission(cell, "clkb", "clk", d, "m1")
    inverter(cell, "m1", "m2")
    inverter(cell, "m2", "m3", 0.42, 0.42)
    transmission(cell, "clk", "clkb", "m3", "m1")
    transmission(cell, "clk", "clkb", "m2", "s1")
    inverter(cell, "s1", "q")
    inverter(cell, "q", "s3", 0.42, 0.42)
    transmission(cell, "clkb", "clk", "s3", "s1")
    inverter(cell, "q", "qb")
    for net in ("m1", "s1", "clkb"):
        cell.cap(net, "1f")


def unit_inverter():
    cell = Sheet("cnt_inv")
    cell.note("Unit inverter, use m=K for K parallel copies")
    inverter(cell, "a", "y")
    supply_pins(cell, ["a"], ["y"])
    return cell


def nand2():
    cell = Sheet("cnt_nand2")
    cell.note("NAND2, input a next to the output")
    cell.nand2("a", "b", "y", 1.0, 1.0, mid="mid")
    supply_pins(cell, ["a", "b"], ["y"])
    return cell


def dff():
    cell = Sheet("cnt_dff")
    cell.note("TSPC D flop, rising edge", "qb is the dynamic third stage, refreshed by every clock")
    tspc(cell, "clk", "d", "qb")
    inverter(cell, "qb", "q")
    for net in ("a", "b", "qb"):
        cell.cap(net, "1f")
    supply_pins(cell, ["clk", "d"], ["q", "qb"])
    return cell


def capture():
    cell = Sheet("cnt_capture")
    cell.note("Static master-slave phase capture flop, rising edge",
              "Both latches regenerate, so a tap caught mid-swing resolves within a few tens of ps. A TSPC flop has",
              "no feedback and can hold a mid-level output until its next clock.")
    master_slave(cell, "d")
    supply_pins(cell, ["clk", "d"], ["q", "qb"])
    return cell


def tff():
    cell = Sheet("cnt_tff")
    cell.note("TSPC toggle flop, rising edge")
    tspc(cell, "clk", "qb", "qb")
    inverter(cell, "qb", "q")
    for net in ("a", "b", "qb"):
        cell.cap(net, "1f")
    supply_pins(cell, ["clk"], ["q", "qb"])
    return cell


def tffs():
    cell = Sheet("cnt_tffs")
    cell.note("Static master-slave toggle flop, rising edge",
              "Used where a ripple stage holds its state for hundreds of ns, which the TSPC nodes do not survive at 125 C")
    master_slave(cell, "qb")
    supply_pins(cell, ["clk"], ["q", "qb"])
    return cell


def dffe():
    cell = Sheet("cnt_dffe")
    cell.note("TSPC D flop with load enable", "en low recirculates q, so the value is refreshed on every clock")
    transmission(cell, "en", "enb", "d", "dm")
    transmission(cell, "enb", "en", "q", "dm")
    tspc(cell, "clk", "dm", "qb")
    inverter(cell, "qb", "q")
    for net in ("dm", "a", "b", "qb"):
        cell.cap(net, "1f")
    supply_pins(cell, ["clk", "en", "enb", "d"], ["q"])
    return cell


def mux2():
    cell = Sheet("cnt_mux2")
    cell.note("Transmission-gate mux, y = b when s is high")
    transmission(cell, "sb", "s", "a", "y")
    transmission(cell, "s", "sb", "b", "y")
    supply_pins(cell, ["s", "sb", "a", "b"], ["y"])
    return cell


def cells():
    return [unit_inverter(), nand2(), dff(), capture(), tff(), tffs(), dffe(), mux2()]


if __name__ == "__main__":
    main(cells(), __file__)
