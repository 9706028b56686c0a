"""klayout.db writer for nachain cells.

A CellWriter takes shapes in micrometres from a cell's layout script (and
later from the placer and router) and draws them on the layers of the rule
table. finish() adds what every cell of the template carries: rails, wells,
implants, hvtp, npc, the standard-cell marker and the body pins.
"""

from pathlib import Path

import klayout.db as db


class DrawError(ValueError):
    """A shape that the writer refuses to draw."""


class CellWriter:
    def __init__(self, rules, name, sites):
        if sites <= 0 or int(sites) != sites:
            raise DrawError(f"{name}: width must be a whole number of sites, not {sites}")
        self.rules = rules
        self.name = name
        self.sites = int(sites)
        self.width = rules.snap(self.sites * rules.site_width)
        self.height = rules.row_height
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self._layers = {}
        self.pins = {}
        self.finished = False

    # Units and layers

    def dbu(self, value):
        units = value / self.layout.dbu
        if abs(units - round(units)) > 1e-6:
            raise DrawError(f"{self.name}: coordinate {value} is off the database grid")
        if not self.rules.on_grid(value):
            raise DrawError(f"{self.name}: coordinate {value} is off the {self.rules.grid} um grid")
        return int(round(units))

    def layer_index(self, name):
        if name not in self._layers:
            number, datatype = self.rules.layer(name)
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    # Plain shapes

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise DrawError(f"{self.name}: empty {layer} box {x0},{y0} {x1},{y1}")
        shape = db.Box(self.dbu(x0), self.dbu(y0), self.dbu(x1), self.dbu(y1))
        self.cell.shapes(self.layer_index(layer)).insert(shape)
        return shape

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer_index(layer)).insert(
            db.Text(text, db.Trans(self.dbu(x), self.dbu(y))))

    def li1(self, x0, y0, x1, y1):
        return self.box("li1", x0, y0, x1, y1)

    def met1(self, x0, y0, x1, y1):
        return self.box("met1", x0, y0, x1, y1)

    def poly(self, x0, y0, x1, y1):
        return self.box("poly", x0, y0, x1, y1)

    # Devices

    def diffusion(self, x0, y0, x1, y1):
        return self.box("diff", x0, y0, x1, y1)

    def gate(self, x, y0, y1):
        half = self.rules.gate_length / 2
        return self.poly(x - half, y0, x + half, y1)

    # Contacts

    def _enclosed(self, layer, x, y, size, spread, short, long):
        half = size / 2
        if spread == "h":
            return self.box(layer, x - half - long, y - half - short, x + half + long, y + half + short)
        if spread == "v":
            return self.box(layer, x - half - short, y - half - long, x + half + short, y + half + long)
        raise DrawError(f"{self.name}: enclosure direction must be 'h' or 'v', not {spread!r}")

    def licon(self, x, y):
        half = self.rules["licon.1"] / 2
        return self.box("licon", x - half, y - half, x + half, y + half)

    def diff_contact(self, x, y, spread="v"):
        """A diffusion contact centred at x, y with its li1, widened along spread."""
        self.licon(x, y)
        self._enclosed("li1", x, y, self.rules["licon.1"], spread, 0.0, self.rules["li.5"])

    def gate_contact(self, x, pad_x=None, spread="h"):
        """A poly contact in the gate-contact channel on the gate at x.

        The pad may sit off the gate axis at pad_x, as long as it still covers
        the gate, so that its li1 lands on a track.
        """
        r = self.rules
        pad_x = x if pad_x is None else pad_x
        pad_half = r.poly_pad_short / 2
        if abs(pad_x - x) > pad_half - r.gate_length / 2 + 1e-9:
            raise DrawError(f"{self.name}: gate pad at {pad_x} does not cover the gate at {x}")
        y = r.snap((r.gate_contact_bottom + r.gate_contact_top) / 2)
        self.licon(pad_x, y)
        self._enclosed("poly", pad_x, y, r["licon.1"], "v", r["licon.8"], r["licon.8a"])
        self._enclosed("li1", pad_x, y, r["licon.1"], spread, 0.0, r["li.5"])

    def mcon(self, x, y, spread="v"):
        """An mcon centred at x, y with its met1, widened along spread."""
        r = self.rules
        half = r["ct.1"] / 2
        self.box("mcon", x - half, y - half, x + half, y + half)
        self._enclosed("met1", x, y, r["ct.1"], spread, r["m1.4"], r["m1.5"])

    # Pins

    def pin(self, name, x0, y0, x1, y1, label_x, label_y):
        """A signal pin on li1: pin shape, label, and the li1 under both."""
        if name in self.pins:
            raise DrawError(f"{self.name}: pin {name} drawn twice")
        self.li1(x0, y0, x1, y1)
        self.box("li1_pin", x0, y0, x1, y1)
        if not (min(x0, x1) <= label_x <= max(x0, x1) and min(y0, y1) <= label_y <= max(y0, y1)):
            raise DrawError(f"{self.name}: label of pin {name} lies outside its pin shape")
        self.label("li1_label", name, label_x, label_y)
        self.pins[name] = [(x0, y0, x1, y1)]

    def pin_extension(self, name, x0, y0, x1, y1):
        """More li1 pin shape for a pin already drawn.

        It must touch the rest of the pin, or the LEF writer finds it unlabelled.
        """
        if name not in self.pins:
            raise DrawError(f"{self.name}: pin {name} extended before it is drawn")
        self.li1(x0, y0, x1, y1)
        self.box("li1_pin", x0, y0, x1, y1)
        self.pins[name].append((x0, y0, x1, y1))

    # Template

    def finish(self):
        """Draw rails, wells, implants, markers and body pins."""
        if self.finished:
            raise DrawError(f"{self.name}: finish() called twice")
        r = self.rules
        w = self.width
        h = self.height
        half_rail = r.rail_width / 2

        # Supply rails on met1, li1 under them, mcons on the site pitch
        li_half = r["li.1"] / 2
        for net, y in (("VGND", 0.0), ("VPWR", h)):
            self.met1(0, y - half_rail, w, y + half_rail)
            self.box("met1_pin", 0, y - half_rail, w, y + half_rail)
            self.label("met1_label", net, r.track_x(0), y)
            self.li1(0, y - li_half, w, y + li_half)
            for index in range(self.sites):
                x = r.track_x(index)
                half = r["ct.1"] / 2
                self.box("mcon", x - half, y - half, x + half, y + half)

        # N-well with its body pin
        overhang = r.nwell_overhang
        self.box("nwell", -overhang, r.nwell_bottom, w + overhang, r.nwell_top)
        pin_half = r["li.1"] / 2
        x = r.track_x(0)
        self.box("nwell_pin", x - pin_half, h - pin_half, x + pin_half, h + pin_half)
        self.label("nwell_label", "VPB", x, h)

        # P-well body pin
        self.box("pwell_pin", x - pin_half, -pin_half, x + pin_half, pin_half)
        self.label("pwell_label", "VNB", x, 0.0)

        # Implants, each reaching the neighbouring row's edge so that rows merge
        self.box("nsdm", 0, -overhang, w, r.snap(r.ndiff_top + r["nsd.5a"]))
        self.box("psdm", 0, r.snap(r.pdiff_bottom - r["psd.5a"]), w, r.nwell_top)
        self.box("hvtp", 0, r.snap(r.pdiff_bottom - r["hvtp.3"]), w, h)

        # Nitride cut around the gate-contact channel
        self.box("npc", 0, r.snap(r.gate_contact_bottom - r["licon.15"]),
                 w, r.snap(r.gate_contact_top + r["licon.15"]))

        # Markers
        self.box("areaid_sc", 0, 0, w, h)
        self.box("boundary", 0, 0, w, h)
        self.finished = True

    def write(self, path):
        if not self.finished:
            raise DrawError(f"{self.name}: write() before finish()")
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
        return path
