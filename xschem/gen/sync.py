"""Phase sync leaves: the set/reset flop, an inverter and the enable gate."""
from divider import dffsr, finish
from sheet import Sheet, main


def cells():
    inv = Sheet("sync_inv", polarity_names=True)
    inv.note("inverter of the sync path")
    inv.inv("a", "y", 0.84, 1.68)

    nand3 = Sheet("sync_nand3", polarity_names=True)
    nand3.note("enable gate, drives the stage-0 enable input")
    nand3.nand3("a", "b", "c", "y", 2.52, 1.68)

    return [dffsr("sync_dffsr"), finish(inv, ["a"], ["y"]), finish(nand3, ["a", "b", "c"], ["y"])]


if __name__ == "__main__":
    main(cells(), __file__)
