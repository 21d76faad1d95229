"""Write blocks/cp.sp and blocks/bias.sp from the sizes below.

Every gate is 20 nm, so a long mirror device is a series stack, and the
devices of a stack differ only in their index.
"""

import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# input mirror, pmos at I_REF; fins at depth STAGE1 unless a depth is given
STAGE1 = 6
DIODE1 = 54
TRIM0 = (3, 3)
TRIM1 = (6, 3)
MIRROR1 = 72
TRIM2 = 33

# output mirror, nmos; the down sink is 19/111 of the diode
STAGE2 = 8
DIODE2 = 111
TRIM3 = 122
DOWN = 19
REPLICA_DOWN = 38
DEGENERATION2 = 60e3       # ohm times fins

# up source and its replica
STAGE_UP = 8
UP = 54
REPLICA_UP = 108

# reference core
REFERENCE_FINS = 1000
REFERENCE_R = 2.347e3
FEED_FINS = 72
FEED_DEGENERATION = 137e3
START_R = 1e6
FOOT_FINS = 300

# preset followers and sinks, the replica a tenth of each
FOLLOWER = 450
SINK = 60


class Netlist:
    def __init__(self, name, ports):
        self.head = f".subckt {name} {' '.join(ports)}"
        self.ports = set(ports)
        self.lines = []
        self.nets = []

    def group(self, label, reason=""):
        self.lines += ["", f"* {label}"]
        self.lines += ["* " + line for line in textwrap.wrap(reason, 96)]

    def net(self, name):
        # SPICE names ignore case, so a net spelled like a port would join it
        if name not in self.ports and name.upper() in {port.upper() for port in self.ports}:
            raise ValueError(f"net {name} is a port in another case")
        if name not in self.ports and name not in self.nets:
            self.nets.append(name)

    def device(self, name, drain, gate, source, model, fins):
        body = "VDD" if model.startswith("p") else "VSS"
        self.lines.append(f"N{name} {drain} {gate} {source} {body} {model} l=20n nfin={fins}")
        for net in (drain, gate, source):
            self.net(net)

    def stack(self, name, drain, gate, source, model, fins, depth):
        nodes = [drain] + [f"{name}{k}" for k in range(1, depth)] + [source]
        for k in range(depth):
            self.device(f"{name}{k + 1}", nodes[k], gate, nodes[k + 1], model, fins)

    def resistor(self, name, a, b, value):
        self.lines.append(f"R{name} {a} {b} {{{value:.6g}*rscale}}")
        self.net(a)
        self.net(b)

    def capacitor(self, name, a, b, value):
        self.lines.append(f"C{name} {a} {b} {{{value:.6g}*cscale}}")
        self.net(a)
        self.net(b)

    def text(self):
        wires = [f"Cw_{net} {net} VSS {{cwire}}" for net in self.nets if net not in ("VDD", "VSS")]
        return "\n".join([self.head] + self.lines + [""] + wires + [".ends", ""])


def cp():
    n = Netlist("cp", ["UP", "UPB", "DN", "DNB", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "IREF", "ICP",
                      "VDD", "VSS"])

    n.group("trim bits 2 and 3 inverted")
    n.device("inv2p", "trim2b", "TRIM2", "VDD", "pmos_slvt", 1)
    n.device("inv2n", "trim2b", "TRIM2", "VSS", "nmos_slvt", 1)
    n.device("inv3p", "trim3b", "TRIM3", "VDD", "pmos_slvt", 1)
    n.device("inv3n", "trim3b", "TRIM3", "VSS", "nmos_slvt", 1)

    n.group("input mirror",
            f"{STAGE1}-deep stacks in strong inversion at I_REF, for matching. The bit 0 and bit 1 "
            "elements leave the diode while their bit is high, and the bit 2 element joins the "
            "output, so the bits multiply the current. The short element stacks carry about 8 and 17% "
            "of the diode current.")
    n.stack("diode", "IREF", "IREF", "VDD", "pmos_slvt", DIODE1, STAGE1)
    n.device("switch0", "IREF", "TRIM0", "element0", "pmos_slvt", 2)
    n.stack("element0_", "element0", "IREF", "VDD", "pmos_slvt", *TRIM0)
    n.device("switch1", "IREF", "TRIM1", "element1", "pmos_slvt", 4)
    n.stack("element1_", "element1", "IREF", "VDD", "pmos_slvt", *TRIM1)
    n.stack("mirror", "nbias", "IREF", "VDD", "pmos_slvt", MIRROR1, STAGE1)
    n.device("switch2", "nbias", "trim2b", "element2", "pmos_slvt", 8)
    n.stack("element2_", "element2", "IREF", "VDD", "pmos_slvt", TRIM2, STAGE1)

    n.group("output mirror",
            f"{STAGE2}-deep stacks with 35 mV on their source resistors at code 8. The density is low "
            "enough that the down sink holds its current within 5% down to 0.2 V up to code 9 at ss. The bit 3 "
            "element leaves the diode while bit 3 is high.")
    n.stack("ndiode", "nbias", "nbias", "ndiodes", "nmos_slvt", DIODE2, STAGE2)
    n.resistor("ndiode", "ndiodes", "VSS", DEGENERATION2 / DIODE2)
    n.device("switch3", "nbias", "trim3b", "element3", "nmos_slvt", 8)
    n.stack("element3_", "element3", "nbias", "element3s", "nmos_slvt", TRIM3, STAGE2)
    n.resistor("element3", "element3s", "VSS", DEGENERATION2 / TRIM3)
    n.stack("down", "dnsink", "nbias", "downs", "nmos_slvt", DOWN, STAGE2)
    n.resistor("down", "downs", "VSS", DEGENERATION2 / DOWN)
    n.stack("repdown", "repsink", "nbias", "repdowns", "nmos_slvt", REPLICA_DOWN, STAGE2)
    n.resistor("repdown", "repdowns", "VSS", DEGENERATION2 / REPLICA_DOWN)

    n.group("up source and replica",
            f"{STAGE_UP}-deep for matching, with no source resistor so that the up source keeps its "
            "current at 0.5 V and 0.665 V supply. The replica branch runs at twice the current.")
    n.stack("up", "upsrc", "pbias", "VDD", "pmos_slvt", UP, STAGE_UP)
    n.stack("repup", "repsrc", "pbias", "VDD", "pmos_slvt", REPLICA_UP, STAGE_UP)

    n.group("steering switches")
    n.device("upout", "ICP", "UPB", "upsrc", "pmos_slvt", 4)
    n.device("updump", "dump", "UP", "upsrc", "pmos_slvt", 4)
    n.device("dnout", "ICP", "DN", "dnsink", "nmos_slvt", 4)
    n.device("dndump", "dump", "DNB", "dnsink", "nmos_slvt", 4)
    n.device("repupsw", "rep", "VSS", "repsrc", "pmos_slvt", 8)
    n.device("repdnsw", "rep", "VDD", "repsink", "nmos_slvt", 8)

    n.group("replica amplifier",
            "Raises pbias while rep sits above ICP. The output is mirrored so that pbias can swing "
            "below the pair's common source, and the 2-deep rvt diode keeps ampc near pbias, so both "
            "mirrors see the same drain voltage.")
    n.device("amptail", "amptail", "nbias", "VSS", "nmos_slvt", 1)
    n.device("ampa", "ampa", "ICP", "amptail", "nmos_slvt", 4)
    n.device("ampb", "ampb", "rep", "amptail", "nmos_slvt", 4)
    n.device("loada", "ampa", "ampa", "VDD", "pmos_slvt", 2)
    n.device("loadb", "ampb", "ampb", "VDD", "pmos_slvt", 2)
    n.device("mirrora", "ampc", "ampa", "VDD", "pmos_slvt", 2)
    n.device("outsource", "pbias", "ampb", "VDD", "pmos_slvt", 2)
    n.stack("cdiode", "ampc", "ampc", "VSS", "nmos_rvt", 2, 2)
    n.stack("outsink", "pbias", "ampc", "VSS", "nmos_rvt", 2, 2)

    n.group("replica loop compensation",
            "A zero on pbias and a slower rep node. Without them the loop oscillates near 700 MHz.")
    n.resistor("zero", "pbias", "pbiasz", 10e3)
    n.capacitor("zero", "pbiasz", "VDD", 1e-12)
    n.capacitor("rep", "rep", "VSS", 200e-15)

    n.group("dump buffer")
    n.device("buftail", "buftail", "nbias", "VSS", "nmos_slvt", 2)
    n.device("bufin", "bufload", "ICP", "buftail", "nmos_slvt", 8)
    n.device("bufdump", "dump", "dump", "buftail", "nmos_slvt", 8)
    n.device("bufload", "bufload", "bufload", "VDD", "pmos_slvt", 8)
    n.device("bufmirror", "dump", "bufload", "VDD", "pmos_slvt", 8)
    n.capacitor("dump", "dump", "VSS", 100e-15)
    return n.text()


def bias():
    n = Netlist("bias", ["EN", "IREF", "PRESET_EN", "PRESET_SEL1", "PRESET_SEL0", "PRESET", "VDD", "VSS"])

    n.group("reference",
            "The sram and lvt gates differ in work function alone, by 148 to 151 mV at every corner, "
            "and the loop forces that difference across the resistor. Wide devices for matching, in "
            "weak inversion.")
    n.device("high", "gate", "gate", "foot", "nmos_sram", REFERENCE_FINS)
    n.device("low", "IREF", "gate", "low", "nmos_lvt", REFERENCE_FINS)
    n.resistor("low", "low", "foot", REFERENCE_R)
    n.device("copy", "feed", "gate", "copy", "nmos_lvt", REFERENCE_FINS)
    n.resistor("copy", "copy", "foot", REFERENCE_R)

    n.group("feed to the sram diode",
            "Source resistors keep the copy's error small in the diode's current.")
    n.device("feed1", "feed", "feed", "feed1", "pmos_slvt", FEED_FINS)
    n.device("feed2", "feed1", "feed", "feeds", "pmos_slvt", FEED_FINS)
    n.resistor("feed", "VDD", "feeds", FEED_DEGENERATION / FEED_FINS)
    n.device("back1", "gate", "feed", "back1", "pmos_slvt", FEED_FINS)
    n.device("back2", "back1", "feed", "backs", "pmos_slvt", FEED_FINS)
    n.resistor("back", "VDD", "backs", FEED_DEGENERATION / FEED_FINS)

    n.group("start-up and enable",
            "0.3 uA into the gate removes the state with no current. The low-leakage foot drops a "
            "few mV, which the loop cancels.")
    n.resistor("start", "VDD", "gate", START_R)
    n.device("foot", "foot", "EN", "VSS", "nmos_sram", FOOT_FINS)

    n.group("preset enable")
    n.device("peninvp", "presetb", "PRESET_EN", "VDD", "pmos_slvt", 1)
    n.device("peninvn", "presetb", "PRESET_EN", "VSS", "nmos_slvt", 1)

    n.group("taps", "0.25, 0.35 and 0.45 of 0.7 times VDD, 2.5 uA while the preset is on.")
    n.resistor("tap45", "VDD", "tap45", 100e3)
    n.resistor("tap35", "tap45", "tap35", 40e3)
    n.resistor("tap25", "tap35", "tap25", 40e3)
    n.resistor("tapfoot", "tap25", "tapfoot", 100e3)
    n.device("tapfoot", "tapfoot", "PRESET_EN", "VSS", "nmos_slvt", 8)

    n.group("tap select",
            "SEL0 picks 0.25 or 0.35, SEL1 that or 0.45. The switches only charge a gate, so "
            "single fins will do.")
    n.device("sel0p", "tapsel", "PRESET_SEL0", "tap25", "pmos_slvt", 1)
    n.device("sel0n", "tapsel", "PRESET_SEL0", "tap35", "nmos_slvt", 1)
    n.device("sel1p", "tapin", "PRESET_SEL1", "tapsel", "pmos_slvt", 1)
    n.device("sel1n", "tapin", "PRESET_SEL1", "tap45", "nmos_slvt", 1)

    n.group("sink bias", "A fifth of the feed current, cut off with the preset.")
    n.device("qpass", "qgate", "presetb", "feed", "pmos_slvt", 2)
    n.device("qoff", "qgate", "PRESET_EN", "VDD", "pmos_slvt", 1)
    n.device("source1", "sinkbias", "qgate", "source1", "pmos_slvt", 16)
    n.device("source2", "source1", "qgate", "sources", "pmos_slvt", 16)
    n.resistor("source", "VDD", "sources", FEED_DEGENERATION / 16)
    n.device("sinkdiode", "sinkbias", "sinkbias", "VSS", "nmos_sram", 8)
    n.device("sinkoff", "sinkbias", "presetb", "VSS", "nmos_slvt", 1)

    n.group("preset amplifier",
            "Holds the replica follower's source at the tap. The 2-deep pair and load keep its "
            "offset within a few mV over the taps.")
    n.device("otatail", "otatail", "sinkbias", "VSS", "nmos_sram", 1)
    n.stack("otain", "otaload", "tapin", "otatail", "nmos_slvt", 8, 2)
    n.stack("otafb", "follow", "repout", "otatail", "nmos_slvt", 8, 2)
    n.stack("otaload", "otaload", "otaload", "VDD", "pmos_slvt", 2, 2)
    n.stack("otaout", "follow", "otaload", "VDD", "pmos_slvt", 2, 2)
    n.device("followoff", "follow", "presetb", "VSS", "nmos_slvt", 1)

    n.group("followers and sinks",
            "The output follower and sink are ten times the replica's, so PRESET sits at the "
            "replica's voltage. The sram sink pulls C1 down at 80 to 130 uA and leaks little into "
            "it. The sram drain switch leaves the follower's drain floating while the preset is off, "
            "so the follower leaks a few nA into C1 at 125 C.")
    n.device("repfollow", "VDD", "follow", "repout", "nmos_slvt", FOLLOWER // 10)
    n.device("repsink", "repout", "sinkbias", "VSS", "nmos_sram", SINK // 10)
    n.device("drain", "drain", "presetb", "VDD", "pmos_sram", 16)
    n.device("follow", "drain", "follow", "PRESET", "nmos_slvt", FOLLOWER)
    n.device("sink", "PRESET", "sinkbias", "VSS", "nmos_sram", SINK)
    return n.text()


def main():
    note = "* generated by tools/pump_netlist.py, edit the sizes there\n"
    (ROOT / "blocks/cp.sp").write_text(note + cp())
    (ROOT / "blocks/bias.sp").write_text(note + bias())


if __name__ == "__main__":
    main()
