"""Output buffer leaves: taper unit and the clamping first stage."""
from sheet import Sheet, main


def cells():
    inv = Sheet("ob_inv")
    inv.note("unit of the output taper, p/n 2.4 for equal edges")
    inv.inv("a", "y", 0.5, 1.2)
    inv.pin("io", "vdd", "vss")
    inv.pin("i", "a")
    inv.pin("o", "y")

    nor2 = Sheet("ob_nor2")
    nor2.note("first stage of the output taper, twice the unit width so that its series-pfet rise",
              "does not set the duty spread, a drives the pfet next to y")
    nor2.fet("pfet_01v8", 3.8, 0.15, "mid", "clamp", "vdd")
    nor2.fet("pfet_01v8", 3.8, 0.15, "y", "a", "mid")
    nor2.fet("nfet_01v8", 1.0, 0.15, "y", "a", "vss")
    nor2.fet("nfet_01v8", 1.0, 0.15, "y", "clamp", "vss")
    nor2.cap("y", "1f")
    nor2.pin("io", "vdd", "vss")
    nor2.pin("i", "a", "clamp")
    nor2.pin("o", "y")

    return [inv, nor2]


if __name__ == "__main__":
    main(cells(), __file__)
