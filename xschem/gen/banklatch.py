"""Bank latch leaves: two-phase clock generator and the master-slave bit."""
from divider import finish
from sheet import Sheet, main


def clock_generator():
    cell = Sheet("latch_clkgen", polarity_names=True)
    cell.note("non-overlapping phases, both latches open while run is low")
    cell.inv("clk", "clkb", 0.42, 0.84)
    cell.nor2("clk", "p2d", "p1", 0.42, 1.26)
    cell.nor2("clkb", "p1d", "p2", 0.42, 1.26)
    cell.inv("p1", "p1b", 0.42, 0.84)
    cell.inv("p1b", "p1d", 0.42, 0.84)
    cell.inv("p2", "p2b", 0.42, 0.84)
    cell.inv("p2b", "p2d", 0.42, 0.84)
    cell.nand2("p1b", "run", "em", 1.68, 1.68)
    cell.inv("em", "emb", 0.84, 1.68)
    cell.nand2("p2b", "run", "es", 1.68, 1.68)
    cell.inv("es", "esb", 0.84, 1.68)
    return finish(cell, ["clk", "run"], ["em", "emb", "es", "esb"])


def bit():
    cell = Sheet("latch_bit", polarity_names=True)
    cell.note("master-slave bit, q follows d on rising clk or while both phases are open")
    cell.tg("d", "m", "em", "emb", 0.42, 0.42)
    cell.inv("m", "mb", 0.42, 0.84)
    cell.inv("mb", "mf", 0.42, 0.42)
    cell.tg("mf", "m", "emb", "em", 0.42, 0.42)
    cell.tg("mb", "s", "es", "esb", 0.42, 0.42)
    cell.inv("s", "x", 0.42, 0.84)
    cell.inv("x", "sf", 0.42, 0.42)
    cell.tg("sf", "s", "esb", "es", 0.42, 0.42)
    cell.inv("x", "qn", 0.84, 1.68)
    cell.inv("qn", "q", 1.68, 3.36)
    return finish(cell, ["d", "em", "emb", "es", "esb"], ["q"], [("m", "0.5f"), ("s", "0.5f")])


def cells():
    return [clock_generator(), bit()]


if __name__ == "__main__":
    main(cells(), __file__)
