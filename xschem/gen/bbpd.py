"""Bang-bang detector leaves: matched input inverter and the sense-amplifier flop."""
from sheet import Sheet, main


def inverter():
    cell = Sheet("pd_inv")
    cell.note("unit inverter of the matched input buffers")
    cell.inv("a", "y", 0.5, 1.2)
    cell.cap("y", "1f")
    cell.pin("io", "vdd", "vss")
    cell.pin("i", "a")
    cell.pin("o", "y")
    return cell


def sense_flop():
    cell = Sheet("pd_saff")
    cell.note("sense-amplifier flop, set when d is above db at the rising clk",
              "x1-x2 nfet keeps a path to ground so that a late data change cannot undo a decision",
              "spare inverter on q matches the load of the early inverter on qb")
    n, p = "nfet_01v8", "pfet_01v8"

    # sense amplifier
    cell.fet(n, 4.0, 0.15, "tail", "clk", "vss")
    cell.fet(n, 2.0, 0.15, "x1", "d", "tail")
    cell.fet(n, 2.0, 0.15, "x2", "db", "tail")
    cell.fet(n, 2.0, 0.15, "sb", "rb", "x1")
    cell.fet(n, 2.0, 0.15, "rb", "sb", "x2")
    cell.fet(p, 1.0, 0.15, "sb", "rb", "vdd")
    cell.fet(p, 1.0, 0.15, "rb", "sb", "vdd")
    cell.fet(p, 1.0, 0.15, "sb", "clk", "vdd")
    cell.fet(p, 1.0, 0.15, "rb", "clk", "vdd")
    cell.fet(p, 0.5, 0.15, "x1", "clk", "vdd")
    cell.fet(p, 0.5, 0.15, "x2", "clk", "vdd")
    cell.fet(n, 0.42, 0.15, "x1", "vdd", "x2")

    # output latch and buffers
    cell.nand2("sb", "qb", "q", 0.8, 0.8, mid="nq")
    cell.nand2("rb", "q", "qb", 0.8, 0.8, mid="nqb")
    cell.inv("qb", "early", 0.6, 1.4)
    cell.inv("q", "spare", 0.6, 1.4)

    for net in ("sb", "rb", "q", "qb"):
        cell.cap(net, "1f")
    cell.pin("io", "vdd", "vss")
    cell.pin("i", "clk", "d", "db")
    cell.pin("o", "early")
    return cell


def cells():
    return [inverter(), sense_flop()]


if __name__ == "__main__":
    main(cells(), __file__)
