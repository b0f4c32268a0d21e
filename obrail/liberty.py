"""Liberty text: the writer of the characteriser and a reader for the subset it writes."""

import re
from dataclasses import dataclass, field

import numpy as np

# Liberty functions: Y from the true rails, Y_N from the complement rails
FUNCTIONS = {
    "cssal_buf_1": {"Y": "A", "Y_N": "A_N"},
    "cssal_and2_1": {"Y": "A & B", "Y_N": "A_N | B_N"},
    "cssal_xor2_1": {"Y": "A ^ B", "Y_N": "!(A_N ^ B_N)"},
    "cssal_mux2_1": {"Y": "(S & B) | (!S & A)", "Y_N": "(S_N & A_N) | (!S_N & B_N)"},
}
OUTPUTS = ("Y", "Y_N")
PHASE_PINS = ("DISCHG", "EVAL", "CX")

# index_1 is the input slew (20% to 80%), index_2 the load on each output rail
SLEWS_NS = (0.01, 0.03, 0.08, 0.2, 0.5, 1.0, 2.0)
LOADS_PF = (0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032)
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
# the pin capacitance and the Verilog delays are taken at this grid point
NOMINAL = (2, 2)

TEMPLATE = "grid_7x7"
POWER_TEMPLATE = "energy_7x7"


class LibertyError(ValueError):
    pass


# writer

def numbers(values) -> str:
    return ", ".join(f"{value:.6g}" for value in values)


def table(name: str, template: str, values: np.ndarray, indent: str) -> list[str]:
    rows = ", \\\n".join(f'{indent}    "{numbers(row)}"' for row in values)
    return [f"{indent}{name} ({template}) {{", f"{indent}  values ( \\", f"{rows} \\",
            f"{indent}  );", f"{indent}}}"]


def when(values: dict[str, int]) -> str:
    return " & ".join(name if bit else f"!{name}" for name, bit in values.items())


def write(corner, results) -> str:
    name = f"obrail_{corner.name}"
    low, high = round(100 * SLEW_LOW), round(100 * SLEW_HIGH)
    out = [
        f"/* CSSAL cells in static mode (VPC, EVAL and CX at VDD, DISCHG at 0), {corner.name} corner.",
        "   Written by python3 -m obrail.characterise from ngspice runs on the netlists of signoff extract. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        f"  slew_lower_threshold_pct_fall : {low};",
        f"  slew_lower_threshold_pct_rise : {low};",
        f"  slew_upper_threshold_pct_fall : {high};",
        f"  slew_upper_threshold_pct_rise : {high};",
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temperature:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temperature:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  voltage_map (VPC, {corner.vdd:g});",
        "  voltage_map (VSS, 0);",
        f"  lu_table_template ({TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{numbers(SLEWS_NS)}");',
        f'    index_2 ("{numbers(LOADS_PF)}");',
        "  }",
        f"  power_lut_template ({POWER_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{numbers(SLEWS_NS)}");',
        f'    index_2 ("{numbers(LOADS_PF)}");',
        "  }",
    ]

    for result in results:
        out += [f"  cell ({result.cell}) {{", f"    area : {result.area:g};",
                "    pg_pin (VPC) {", "      pg_type : primary_power;", "      voltage_name : VPC;", "    }",
                "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]

        leaks = [power for _, power in result.leakage]
        out.append(f"    cell_leakage_power : {np.mean(leaks) * 1e12:.6g};")
        for values, power in result.leakage:
            out += ["    leakage_power () {", f'      when : "{when(values)}";',
                    f"      value : {power * 1e12:.6g};", "    }"]

        # input rails
        charges: dict[str, dict[str, float]] = {}
        for arc_result in result.arcs:
            charges[arc_result.arc.related] = arc_result.pin_charge
        vdd = corner.vdd
        for pin in sorted(charges):
            rise, fall = charges[pin]["rise"] / vdd * 1e12, charges[pin]["fall"] / vdd * 1e12
            out += [f"    pin ({pin}) {{", "      direction : input;",
                    f"      capacitance : {(rise + fall) / 2:.6g};",
                    f"      rise_capacitance : {rise:.6g};", f"      fall_capacitance : {fall:.6g};",
                    "      related_power_pin : VPC;", "      related_ground_pin : VSS;", "    }"]
        for pin, capacitance in sorted(result.phase_pins.items()):
            out += [f"    pin ({pin}) {{", "      direction : input;",
                    f"      capacitance : {capacitance * 1e12:.6g};",
                    "      related_power_pin : VPC;", "      related_ground_pin : VSS;", "    }"]

        # outputs
        for output, expression in FUNCTIONS[result.cell].items():
            out += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{expression}";',
                    "      related_power_pin : VPC;", "      related_ground_pin : VSS;"]
            for arc_result in (item for item in result.arcs if item.arc.output == output):
                arc = arc_result.arc
                out += ["      internal_power () {", f'        related_pin : "{arc.related}";']
                out += table("rise_power", POWER_TEMPLATE, arc_result.rise.energy * 1e12, "        ")
                out += table("fall_power", POWER_TEMPLATE, arc_result.fall.energy * 1e12, "        ")
                out += ["      }", "      timing () {", f'        related_pin : "{arc.related}";',
                        f"        timing_sense : {arc.sense};", "        timing_type : combinational;"]
                out += table("cell_rise", TEMPLATE, arc_result.rise.delay * 1e9, "        ")
                out += table("rise_transition", TEMPLATE, arc_result.rise.slew * 1e9, "        ")
                out += table("cell_fall", TEMPLATE, arc_result.fall.delay * 1e9, "        ")
                out += table("fall_transition", TEMPLATE, arc_result.fall.slew * 1e9, "        ")
                out.append("      }")
            out.append("    }")
        out.append("  }")
    out.append("}")
    return "\n".join(out) + "\n"


# reader

@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind: str) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = [group for group in self.all(kind) if name is None or group.name == name]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name}: {len(found)} {kind} groups"
                               f"{' named ' + name if name else ''}, expected one")
        return found[0]

    def values(self) -> np.ndarray:
        if "values" not in self.attributes:
            raise LibertyError(f"{self.kind} {self.name}: no values")
        rows = [[float(number) for number in row.split(",")] for row in self.attributes["values"]]
        if len({len(row) for row in rows}) != 1:
            raise LibertyError(f"{self.kind} {self.name}: ragged values")
        return np.array(rows)


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def tokens(text: str):
    position = 0
    while text[position:].strip():
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"cannot read Liberty near {text[position:position + 40]!r}")
        position = match.end()
        _, string, mark, _, word = match.groups()
        if string is not None:
            yield ("string", string[1:-1])
        elif mark is not None:
            yield ("mark", mark)
        elif word is not None:
            yield ("word", word)


def read(text: str) -> Group:
    """The library group of a Liberty text."""
    stream = list(tokens(text))
    index = 0

    def take(expected=None):
        nonlocal index
        if index >= len(stream):
            raise LibertyError("Liberty text ends early")
        token = stream[index]
        if expected is not None and token != ("mark", expected):
            raise LibertyError(f"expected {expected!r}, found {token[1]!r}")
        index += 1
        return token

    def group_body(group: Group):
        while True:
            kind, word = take()
            if (kind, word) == ("mark", "}"):
                return
            if kind != "word":
                raise LibertyError(f"unexpected {word!r} in {group.kind} {group.name}")
            mark = take()[1]
            if mark == ":":
                value = take()[1]
                take(";")
                group.attributes[word] = value
            elif mark == "(":
                arguments = []
                while stream[index] != ("mark", ")"):
                    token = take()
                    if token != ("mark", ","):
                        arguments.append(token[1])
                take(")")
                if stream[index] == ("mark", "{"):
                    take("{")
                    child = Group(word, ",".join(arguments))
                    group.groups.append(child)
                    group_body(child)
                else:
                    if stream[index] == ("mark", ";"):
                        take(";")
                    group.attributes[word] = arguments
            else:
                raise LibertyError(f"unexpected {mark!r} after {word}")

    kind, word = take()
    if word != "library":
        raise LibertyError("Liberty text does not start with a library group")
    take("(")
    name = take()[1]
    take(")")
    take("{")
    library = Group("library", name)
    group_body(library)
    return library
