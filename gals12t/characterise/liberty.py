# ============================================================================
# liberty.py: Liberty library text of one corner
# ============================================================================

from gals12t.characterise.model import EDGES, statetable
from gals12t.hazards.gates import variables

NANO, PICO_FARAD, PICO_JOULE, NANO_WATT = 1e9, 1e12, 1e12, 1e9
INDENT = "    "


def number(value):
    return f"{value:.7g}"


def index_text(values, scale):
    return '"' + ", ".join(number(value * scale) for value in values) + '"'


def render(node):
    """A function tree in Liberty's operators."""
    kind, argument = node
    if kind == "var":
        return argument
    if kind == "const":
        return "1" if argument else "0"
    if kind == "not":
        inner = render(argument)
        return f"!{inner}" if argument[0] in ("var", "const") else f"!({inner})"
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    parts = [render(child) if child[0] in ("var", "const", "not") else f"({render(child)})"
             for child in argument]
    return symbol.join(parts)


def condition(values):
    return "&".join(name if value else f"!{name}" for name, value in values.items())


class Writer:
    def __init__(self):
        self.lines, self.depth = [], 0

    def line(self, text=""):
        self.lines.append(INDENT * self.depth + text if text else "")

    def attribute(self, name, value, quoted=False):
        self.line(f'{name} : "{value}";' if quoted else f"{name} : {value};")

    def open(self, head):
        self.line(head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def constraint(self, kind, template, index_1, index_2, values):
        """A constraint table in ns, indexed by slews in ns."""
        self.open(f'{kind} ("{template}")')
        self.line(f"index_1({index_text(index_1, NANO)});")
        if index_2 is None:
            self.line(f"values({index_text(values, NANO)});")
        else:
            self.line(f"index_2({index_text(index_2, NANO)});")
            rows = [index_text(row, NANO) for row in values]
            self.line("values(" + (", \\\n" + INDENT * (self.depth + 1)).join(rows) + ");")
        self.close()

    def loaded(self, kind, template, slews, loads, values):
        """A constraint table in ns by one or two slews in ns and a load in
        pF; a table of two slews writes a string for each pair of them."""
        self.open(f'{kind} ("{template}")')
        for number_of, index in enumerate(slews, 1):
            self.line(f"index_{number_of}({index_text(index, NANO)});")
        self.line(f"index_{len(slews) + 1}({index_text(loads, PICO_FARAD)});")
        rows = values if len(slews) == 1 else [row for block in values for row in block]
        rows = [index_text(row, NANO) for row in rows]
        self.line("values(" + (", \\\n" + INDENT * (self.depth + 1)).join(rows) + ");")
        self.close()

    def table(self, kind, template, index_1, index_2, values, scale):
        self.open(f'{kind} ("{template}")')
        self.line(f"index_1({index_text(index_1, NANO)});")
        if index_2 is not None:
            self.line(f"index_2({index_text(index_2, PICO_FARAD)});")
        if index_2 is None:
            self.line(f"values({index_text(values, scale)});")
        else:
            rows = [index_text(row, scale) for row in values]
            self.line("values(" + (", \\\n" + INDENT * (self.depth + 1)).join(rows) + ");")
        self.close()


RELATED = ("related_pin_transition", 3)
CONSTRAINED = ("constrained_pin_transition", 3)
CONSTRAINT_TEMPLATES = (("vio_3_3_1", (RELATED, CONSTRAINED)), ("constraint_3_0_1", (RELATED,)))


def loaded_templates(count):
    """Constraint templates of a cell whose state is its output, with a
    load axis of count points."""
    load = ("related_out_total_output_net_capacitance", count)
    return ((f"vio_3_3_{count}_1", (RELATED, CONSTRAINED, load)), (f"constraint_3_{count}_1", (RELATED, load)))


def header(writer, corner, source, constraints=False, load_counts=()):
    writer.open(f'library ("gals12t__{corner.name}")')
    writer.line(f"/* {source} */")
    for name, value in (("technology", '("cmos")'),):
        writer.line(f"{name} {value};")
    writer.attribute("delay_model", "table_lookup")
    for name, value in (("time_unit", "1ns"), ("voltage_unit", "1V"), ("current_unit", "1mA"),
                        ("leakage_power_unit", "1nW"), ("pulling_resistance_unit", "1kohm")):
        writer.attribute(name, value, quoted=True)
    writer.line('capacitive_load_unit (1, "pf");')
    for edge in EDGES:
        writer.attribute(f"input_threshold_pct_{edge}", 50)
        writer.attribute(f"output_threshold_pct_{edge}", 50)
        writer.attribute(f"slew_lower_threshold_pct_{edge}", 20)
        writer.attribute(f"slew_upper_threshold_pct_{edge}", 80)
    writer.attribute("slew_derate_from_library", 1)
    writer.attribute("default_max_transition", 1.5)
    writer.attribute("default_input_pin_cap", 0)
    writer.attribute("default_output_pin_cap", 0)
    writer.attribute("default_inout_pin_cap", 0)
    writer.attribute("default_cell_leakage_power", 0)
    writer.attribute("default_leakage_power_density", 0)
    writer.attribute("default_fanout_load", 1)
    writer.attribute("nom_process", 1)
    writer.attribute("nom_temperature", number(corner.temp))
    writer.attribute("nom_voltage", number(corner.vdd))
    writer.open(f'operating_conditions ("{corner.name}")')
    writer.attribute("process", 1)
    writer.attribute("temperature", number(corner.temp))
    writer.attribute("voltage", number(corner.vdd))
    writer.attribute("tree_type", "balanced_tree", quoted=True)
    writer.close()
    writer.attribute("default_operating_conditions", corner.name, quoted=True)
    for name, value in (("VPWR", corner.vdd), ("VGND", 0), ("VPB", corner.vdd), ("VNB", 0)):
        writer.line(f'voltage_map ("{name}", {number(value)});')
    for kind, name, variable in (("lu_table_template", "delay_7x7", "input_net_transition"),
                                 ("power_lut_template", "energy_7x7", "input_transition_time")):
        writer.open(f'{kind} ("{name}")')
        writer.attribute("variable_1", variable)
        writer.attribute("variable_2", "total_output_net_capacitance")
        writer.line('index_1("1, 2, 3, 4, 5, 6, 7");')
        writer.line('index_2("1, 2, 3, 4, 5, 6, 7");')
        writer.close()
    # only a library with constraints has their templates, so that the
    # other libraries keep their text
    templates = list(CONSTRAINT_TEMPLATES if constraints else ())
    for count in sorted(set(load_counts)):
        templates += loaded_templates(count)
    for name, axes in templates:
        writer.open(f'lu_table_template ("{name}")')
        for number_of, (variable, _) in enumerate(axes, 1):
            writer.attribute(f"variable_{number_of}", variable)
        for number_of, (_, size) in enumerate(axes, 1):
            writer.line(f'index_{number_of}("{", ".join(str(point) for point in range(1, size + 1))}");')
        writer.close()


PG_PINS = (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
           ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB"))


def pg_pins(writer):
    for name, kind, bias in PG_PINS:
        writer.open(f'pg_pin ("{name}")')
        writer.attribute("pg_type", kind)
        if bias:
            writer.attribute("related_bias_pin", bias, quoted=True)
        else:
            writer.attribute("physical_connection", "device_layer")
        writer.attribute("voltage_name", name, quoted=True)
        writer.close()


def cell_text(writer, cell, figures):
    """One cell; figures holds what the runs gave (see characterise)."""
    writer.line()
    writer.open(f'cell ("{cell.name}")')
    writer.attribute("area", number(cell.area))
    if cell.logic:
        for values, power in figures["leakage"]:
            writer.open("leakage_power ()")
            writer.attribute("value", number(power * NANO_WATT))
            if values:
                writer.attribute("when", condition(values), quoted=True)
            writer.close()
        writer.attribute("cell_leakage_power", number(figures["cell_leakage"] * NANO_WATT))
    if cell.flip_flop:
        writer.open(f'ff ("{cell.state}","{cell.complement}")')
        if cell.clear:
            writer.attribute("clear", cell.clear, quoted=True)
        writer.attribute("clocked_on", cell.clock, quoted=True)
        writer.attribute("next_state", render(cell.next_state), quoted=True)
        writer.close()
    pg_pins(writer)
    for pin in cell.inputs:
        capacitance = figures["capacitance"][pin]
        writer.open(f'pin ("{pin}")')
        if pin == cell.clock:
            writer.attribute("clock", "true", quoted=True)
        writer.attribute("direction", "input")
        writer.attribute("capacitance", number(capacitance["mean"] * PICO_FARAD))
        writer.attribute("rise_capacitance", number(capacitance["rise"] * PICO_FARAD))
        writer.attribute("fall_capacitance", number(capacitance["fall"] * PICO_FARAD))
        writer.attribute("max_transition", number(figures["max_transition"] * NANO))
        writer.attribute("related_ground_pin", "VGND", quoted=True)
        writer.attribute("related_power_pin", "VPWR", quoted=True)
        for kind, related, tables in figures.get("constraints", {}).get(pin, []):
            constraint_text(writer, cell, kind, related, tables, figures["constraint_slews"],
                            figures.get("constraint_loads"))
        writer.close()
    for pin, node in cell.outputs.items():
        writer.open(f'pin ("{pin}")')
        writer.attribute("direction", "output")
        uses_state = cell.state in variables(node) and not cell.flip_flop
        writer.attribute("state_function" if uses_state else "function", render(node), quoted=True)
        if pin in figures["max_capacitance"]:
            writer.attribute("max_capacitance", number(figures["max_capacitance"][pin] * PICO_FARAD))
            writer.attribute("max_transition", number(figures["max_transition"] * NANO))
        writer.attribute("related_ground_pin", "VGND", quoted=True)
        writer.attribute("related_power_pin", "VPWR", quoted=True)
        slews, loads = figures["slews"], figures["loads"].get(pin)
        for related, energy in figures["energy"].get(pin, {}).items():
            writer.open("internal_power ()")
            writer.attribute("related_pin", related, quoted=True)
            for edge in EDGES:
                if edge in energy:
                    writer.table(f"{edge}_power", "energy_7x7", slews, loads, energy[edge], PICO_JOULE)
            writer.close()
        for group, tables in figures["timing"].get(pin, []):
            writer.open("timing ()")
            writer.attribute("related_pin", group.pin, quoted=True)
            writer.attribute("timing_sense", group.sense)
            writer.attribute("timing_type", group.kind)
            if group.when:
                writer.attribute("when", condition(group.when), quoted=True)
            for edge in EDGES:
                if edge in tables:
                    delays, transitions = tables[edge]
                    writer.table(f"cell_{edge}", "delay_7x7", slews, loads, delays, NANO)
                    writer.table(f"{edge}_transition", "delay_7x7", slews, loads, transitions, NANO)
            writer.close()
        writer.close()
    if cell.state and not cell.flip_flop:
        writer.open(f'pin ("{cell.state}")')
        writer.attribute("direction", "internal")
        writer.attribute("internal_node", cell.state, quoted=True)
        writer.close()
        rows = statetable(cell)
        writer.open(f'statetable ("{" ".join(cell.inputs)}", "{cell.state}")')
        text = ", ".join(f"{' '.join(inputs)} : - : {following}" for inputs, following in rows)
        writer.attribute("table", text, quoted=True)
        writer.close()
    writer.close()


def constraint_text(writer, cell, kind, related, tables, slews, loads=None):
    """One recovery, removal or pulse width group of an input pin; with
    loads, its tables are indexed by the load on the cell's loaded output."""
    writer.open("timing ()")
    writer.attribute("related_pin", related, quoted=True)
    if loads:
        writer.attribute("related_output_pin", cell.loaded, quoted=True)
    elif kind == "min_pulse_width":
        writer.attribute("related_output_pin", next(iter(cell.outputs)), quoted=True)
    writer.attribute("timing_type", kind)
    for edge in EDGES:
        if edge not in tables:
            continue
        if loads:
            race, pulse = loaded_templates(len(loads))
            template, axes = (race[0], (slews, slews)) if kind != "min_pulse_width" else (pulse[0], (slews,))
            writer.loaded(f"{edge}_constraint", template, axes, loads, tables[edge])
        elif kind == "min_pulse_width":
            writer.constraint(f"{edge}_constraint", "constraint_3_0_1", slews, None, tables[edge])
        else:
            writer.constraint(f"{edge}_constraint", "vio_3_3_1", slews, slews, tables[edge])
    writer.close()


def library(corner, cells, figures, source):
    writer = Writer()
    plain = any(figures[cell.name].get("constraints") and not figures[cell.name].get("constraint_loads")
                for cell in cells)
    counts = [len(figures[cell.name]["constraint_loads"]) for cell in cells
              if figures[cell.name].get("constraints") and figures[cell.name].get("constraint_loads")]
    header(writer, corner, source, plain, counts)
    for cell in cells:
        cell_text(writer, cell, figures[cell.name])
    writer.close()
    return "\n".join(writer.lines) + "\n"
