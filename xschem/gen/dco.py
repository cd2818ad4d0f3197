"""DCO leaves: drive leg, capacitor banks, code inverter and replica header."""
from sheet import Sheet, main

LVT = "nfet_01v8_lvt"


def leg():
    cell = Sheet("dco_leg")
    cell.pin("io", "vdd", "vss")
    cell.pin("i", "a", "b", "s", "sb")
    cell.pin("o", "y")
    cell.note("NAND2 drive leg with its band switch on the rail side, so that the output",
              "sees the same junctions whether the leg is on or off")
    cell.fet("pfet_01v8", 1.2, 0.15, "u", "sb", "vdd", note="band switch, on the rail side")
    cell.fet("pfet_01v8", 1.2, 0.15, "y", "a", "u", note="minimum L: at 0.3 the top band fell to 550 MHz")
    cell.fet("pfet_01v8", 1.2, 0.15, "y", "b", "u")
    cell.fet(LVT, 0.6, 0.15, "y", "a", "n1", note="lvt, minimum L: three in series still reach 665 MHz at ss")
    cell.fet(LVT, 0.6, 0.15, "n1", "b", "n2")
    cell.fet(LVT, 0.6, 0.15, "n2", "s", "vss", note="band switch")
    cell.cap("u", "0.1f", "stack node, estimate")
    cell.cap("n1", "0.1f", "stack node, estimate")
    cell.cap("n2", "0.1f", "stack node, estimate")
    return cell


def bank(name, bits, prefix, width, length, cap_note):
    cell = Sheet(f"dco_{name}")
    cell.pin("io", "vss", "y")
    cell.pin("i", *(f"{prefix}{k}" for k in range(bits)))
    cell.note("Switched MOS capacitors, binary weighted by mult. A bit at vdd grounds the",
              "channel side, so the gate capacitance loads y and the stage slows down.")
    for k in range(bits):
        first = k == 0
        cell.fet(LVT, width, length, f"x{k}", "y", f"x{k}", mult=2 ** k, note=cap_note if first else None)
        cell.fet("nfet_01v8", 0.42, 0.15, f"x{k}", f"{prefix}{k}", "vss", mult=2 ** k,
                 note="minimum switch, RC far below a stage delay, low off load" if first else None)
        cell.cap(f"x{k}", f"{0.05 * 2 ** k:g}f", "wire, estimate")
    return cell


def inverter():
    cell = Sheet("dco_inv")
    cell.pin("io", "vdd", "vss")
    cell.pin("i", "a")
    cell.pin("o", "y")
    cell.fet("pfet_01v8", 0.84, 0.15, "y", "a", "vdd")
    cell.fet("nfet_01v8", 0.42, 0.15, "y", "a", "vss", note="drives static code lines only")
    cell.cap("y", "2f", "wire to the five stages, estimate")
    return cell


def header():
    cell = Sheet("dco_hdr")
    cell.pin("io", "vdd", "vss")
    cell.pin("i", "enb")
    cell.pin("o", "vddr")
    cell.fet("pfet_01v8", 5, 0.15, "vddr", "enb", "vdd", mult=320,
             note="about 10 mV drop at 3.2 mA (band 7, code 0), so replica ratios barely drift")
    cell.fet("nfet_01v8", 5, 10, "vss", "vddr", "vss", mult=40,
             note="about 17 pF, holds the rail through the ring current pulses")
    cell.cap("vddr", "20f", "replica supply rail, estimate")
    return cell


def cells():
    return [
        leg(),
        bank("coarse", 7, "c", 0.84, 0.375,
             "lvt, so that less of the swing sits below threshold at ss and cold; one unit is 0.3% of the band 0 period"),
        bank("fine", 5, "f", 0.5, 0.395,
             "lvt like the coarse bank; one unit is about 0.6 of a coarse unit, 0.12 to 0.2% of the period"),
        inverter(),
        header(),
    ]


if __name__ == "__main__":
    main(cells(), __file__)
