"""Style twin comparison"""

import re
from pathlib import Path

import klayout.db as db

from itsal import build, edges
from itsal.layout.draw import LAYERS

TWIN = re.compile(r"itsal_(?P<function>\w+?)_(?P<style>sd|db)_(?P<drive>\d+)")

# Declared edges of each style
EDGES = {"sd": ("shared", "shared"), "db": ("break", "break")}

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
SUBSTRATE = "substrate"

# W and L must agree to half a database unit
TOLERANCE = 0.0005

MATCHED = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)


class TwinError(Exception):
    pass


def shared_cells(names):
    """Shared-diffusion cells among the names"""
    return [name for name in names if (match := TWIN.fullmatch(name)) and match["style"] == "sd"]


def twin_of(name, names):
    """Diffusion-break twin of a shared-diffusion cell, which must be among the names"""
    match = TWIN.fullmatch(name)
    if match is None or match["style"] != "sd":
        raise TwinError(f"{name} is not a shared-diffusion cell itsal_<function>_sd_<drive>")
    twin = f"itsal_{match['function']}_db_{match['drive']}"
    if twin not in names:
        raise TwinError(f"{name} has no diffusion-break twin {twin}")
    return twin


def schematic_devices(name, cells_dir=build.CELLS):
    """Count the device fingers (ng times m of each M line) of the cell's subcircuit in its own CDL"""
    path = Path(cells_dir) / name / f"{name}.cdl"
    if not path.is_file():
        raise TwinError(f"{path} does not exist")
    count = None
    for line in path.read_text(encoding="utf-8").splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if count is not None:
                break
            if len(words) > 1 and words[1] == name:
                count = 0
        elif keyword == ".ENDS" and count is not None:
            break
        elif count is not None and keyword.startswith("M"):
            factors = {key.lower(): value for key, _, value in (word.partition("=") for word in words[1:])}
            try:
                count += int(factors.get("ng", 1)) * int(factors.get("m", 1))
            except ValueError as error:
                raise TwinError(f"{path}: {words[0]} has a garbled ng or m: {error}") from error
    if count is None:
        raise TwinError(f"{path} has no subcircuit {name}")
    return count


class Extraction:
    """Netlist of one cell extracted from its GDS"""

    def __init__(self, path, name, extractor, width):
        self.path = path
        self.name = name
        # The netlist belongs to the extractor, so the extractor is kept with it
        self.extractor = extractor
        self.netlist = extractor.netlist()
        self.circuit = self.netlist.circuit_by_name(name)
        self.width = width

    def devices(self):
        """Device count per class"""
        counts = {}
        for device in self.circuit.each_device():
            kind = device.device_class().name
            counts[kind] = counts.get(kind, 0) + 1
        return dict(sorted(counts.items()))

    def device_count(self):
        return sum(self.devices().values())

    def sizes(self):
        """Distinct (class, W, L) of the devices, in um"""
        return sorted({(device.device_class().name, round(device.parameter("W"), 3),
                        round(device.parameter("L"), 3)) for device in self.circuit.each_device()})

    def net_count(self):
        return sum(1 for _ in self.circuit.each_net())

    def labelled_nets(self):
        return [net for net in self.circuit.each_net() if net.name and net.name != SUBSTRATE]

    def labels(self):
        return sorted(net.name for net in self.labelled_nets())

    def summary(self):
        devices = ", ".join(f"{count} {kind}" for kind, count in self.devices().items())
        sizes = ", ".join(f"{kind} W {width} L {length}" for kind, width, length in self.sizes())
        return (f"{self.name}: {self.device_count()} devices ({devices}), {self.net_count()} nets, "
                f"labelled {' '.join(self.labels())}, {sizes}, width {self.width:.2f} um")


def read_cell(path, name):
    try:
        return edges.read_cell(path, name)
    except edges.EdgeError as error:
        raise TwinError(str(error)) from error


def extract(path, name):
    """Extract the devices and nets of one cell with KLayout's netlist extractor"""
    layout, cell = read_cell(path, name)
    try:
        width = edges.cell_width(cell, edges.Rules(layout.dbu, edges.cell_rows(name))) * layout.dbu
    except edges.EdgeError as error:
        raise TwinError(f"{path}: {error}") from error
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    # Take the drawn layers
    # Layout.layer adds an empty layer for one the GDS lacks; find_layer would give None,
    # which the extractor reads as layer index 0.
    def polygons(layer):
        return extractor.make_polygon_layer(layout.layer(*LAYERS[layer]), layer)

    def texts(layer):
        return extractor.make_text_layer(layout.layer(*LAYERS[layer]), layer)

    activ = polygons("Activ")
    poly = polygons("GatPoly")
    cont = polygons("Cont")
    metal1 = polygons("Metal1")
    metal1_text = texts("Metal1.text")
    via1 = polygons("Via1")
    metal2 = polygons("Metal2")
    metal2_text = texts("Metal2.text")
    implant = polygons("pSD")
    nwell = polygons("NWell")
    substrate = db.Region()
    extractor.register(substrate, SUBSTRATE)

    # Split Activ into device types
    nactiv = activ - implant
    pactiv = activ & implant & nwell
    layers = {}
    for kind, region in (("n", nactiv), ("p", pactiv)):
        layers[kind] = (region - poly, region & poly)
        extractor.register(layers[kind][0], f"{kind}sd")
        extractor.register(layers[kind][1], f"{kind}gate")

    # Extract the transistors
    for model, kind, bulk in ((NMOS, "n", substrate), (PMOS, "p", nwell)):
        diffusion, gate = layers[kind]
        extractor.extract_devices(db.DeviceExtractorMOS4Transistor(model),
                                  {"SD": diffusion, "G": gate, "P": poly, "W": bulk})

    # Connect the stack
    diffusions = [layers[kind][0] for kind in layers]
    for layer in diffusions + [poly, cont, metal1, via1, metal2, nwell]:
        extractor.connect(layer)
    for diffusion in diffusions:
        extractor.connect(diffusion, cont)
    for lower, upper in ((poly, cont), (cont, metal1), (metal1, via1), (via1, metal2)):
        extractor.connect(lower, upper)
    extractor.connect(metal1, metal1_text)
    extractor.connect(metal2, metal2_text)
    extractor.connect_global(substrate, SUBSTRATE)
    extractor.extract_netlist()

    # Pin the labelled nets
    extraction = Extraction(path, name, extractor, width)
    if extraction.circuit is None:
        raise TwinError(f"{path}: extraction gave no circuit {name}")
    labelled = extraction.labelled_nets()
    if not labelled:
        raise TwinError(f"{path}: {name} has no net labelled on Metal1 or Metal2, so no pin can be named")
    for net in labelled:
        extraction.circuit.connect_pin(extraction.circuit.create_pin(net.name), net)
    return extraction


def describe_device(device):
    if device is None:
        return "none"
    return (f"{device.device_class().name} {device.expanded_name()} W {device.parameter('W'):.3f} "
            f"L {device.parameter('L'):.3f}")


def describe_net(net):
    return "none" if net is None else net.expanded_name()


def describe_pin(pin):
    return "none" if pin is None else pin.name()


def compare(first, second):
    """Differences between two extracted netlists, none when they are the same circuit"""
    comparer = db.NetlistComparer()
    comparer.same_circuits(first.circuit, second.circuit)

    # Compare W and L only
    # Source and drain areas differ between the styles by design.
    for netlist in (first.netlist, second.netlist):
        for device_class in netlist.each_device_class():
            device_class.equal_parameters = (
                db.EqualDeviceParameters(device_class.parameter_id("W"), TOLERANCE, 0.0)
                + db.EqualDeviceParameters(device_class.parameter_id("L"), TOLERANCE, 0.0))

    cross = db.NetlistCrossReference()
    equal = comparer.compare(first.netlist, second.netlist, cross)

    # Collect the unmatched pairs
    differences = []
    for circuits in cross.each_circuit_pair():
        if circuits.status() not in MATCHED:
            differences.append(f"circuits {first.name} and {second.name} do not match")
        groups = (
            ("device", cross.each_device_pair, describe_device),
            ("net", cross.each_net_pair, describe_net),
        )
        for what, pairs, describe in groups:
            for pair in pairs(circuits):
                if pair.status() not in MATCHED:
                    differences.append(f"{what} {describe(pair.first())} in {first.name} against "
                                       f"{describe(pair.second())} in {second.name}")

        # Hold the labelled nets to their names
        for pair in cross.each_net_pair(circuits):
            nets = (pair.first(), pair.second())
            if None in nets or nets[0].name == nets[1].name:
                continue
            differences.append(f"net {describe_net(nets[0])} in {first.name} matches "
                               f"{describe_net(nets[1])} in {second.name}")

        # Pair the pins by name
        # A pin pair reports a match even with one side missing, so only the names tell.
        for pair in cross.each_pin_pair(circuits):
            pins = (pair.first(), pair.second())
            if None in pins or pins[0].name() != pins[1].name():
                differences.append(f"pin {describe_pin(pins[0])} in {first.name} against "
                                   f"{describe_pin(pins[1])} in {second.name}")

    if not equal and not differences:
        differences.append(f"{first.name} and {second.name} differ")
    return differences
