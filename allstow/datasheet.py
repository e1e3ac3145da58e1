import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path


class DatasheetError(Exception):
    pass


# SOURCES

SOURCES = {
    "extracted": "The vco is Magic's extraction of its drawn layout (capacitance only), and every other block is "
                 "its xschem netlist with the kit's junction areas and estimated wire loads.",
    "extracted, logic on kit cells": "As extracted, with the logic as a gate-level netlist of kit cells on "
                                     "transistors.",
    "schematic": "xschem netlists alone. These benches hold no vco.",
    "model": "The real-number SystemVerilog model, fitted to block simulations at the corner with the vco "
             "extracted, closed around the logic's RTL.",
    "model against extracted": "The difference of the model from the transistor loop, each started from the "
                               "same measured state.",
    "RTL": "The logic's SystemVerilog in its self-checking testbench around the model, with no transistors.",
    "routed logic": "The logic placed and routed on kit cells by its OpenROAD flow.",
    "estimate": "The noise budget, computed from impulse sensitivity and device noise rather than simulated.",
}

BENCH_SOURCES = {
    "ring": "extracted",
    "duty": "extracted",
    "vbp": "extracted",
    "loop": "extracted",
    "pump": "schematic",
    "pump_pulse": "schematic",
    "hold": "schematic",
    "divider": "schematic",
    "divider_search": "extracted",
    "pfd": "schematic",
    "outbuf": "schematic",
    "model": "model",
    "drift": "model",
    "logic": "RTL",
    "budget": "estimate",
    "flow": "routed logic",
    "standby": "extracted, logic on kit cells",
}

FIGURE_SOURCES = {
    "loop.power_mw": "extracted, logic on kit cells",
    "loop.model_error_pct": "model against extracted",
    "loop.bw_model_diff_pct": "model against extracted",
}


def source_of(figure):
    bench = figure.split(".", 1)[0]
    if figure in FIGURE_SOURCES:
        return FIGURE_SOURCES[figure]
    if bench not in BENCH_SOURCES:
        raise DatasheetError(f"figure {figure}: bench '{bench}' has no known source (model, schematic or "
                             f"extracted); add it to BENCH_SOURCES in allstow/datasheet.py")
    return BENCH_SOURCES[bench]


# SPECIFICATION ROWS

@dataclass
class SpecRow:
    name: str
    figure: str
    about: str
    stretch: bool


def read_config(config, root):
    try:
        data = tomllib.loads(read_text(config, "configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{config} is not TOML: {error}") from None
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    rows = []
    for include in includes:
        rows += read_config(root / include, root)
    for entry in data.get("spec", []):
        for key in ("name", "figure", "about"):
            if not isinstance(entry.get(key), str):
                raise DatasheetError(f"{config}: a [[spec]] row has no {key} ({entry.get('name', 'unnamed')})")
        rows.append(SpecRow(entry["name"], entry["figure"], entry["about"], bool(entry.get("stretch", False))))
    return rows


# RUN'S TABLE AND VALUES

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"(met|missed|not measured|measured)(?: on the [a-z ]+?)?( \(stretch\))?")
VERDICTS = {"met": "met", "missed": "not met", "not measured": "not measured", "measured": "measured (no limit)"}


@dataclass
class TableRow:
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    least: str
    greatest: str
    verdict: str
    stretch: bool


def read_table(path):
    lines = [line for line in read_text(path, "table").splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no rows")
    if split_row(lines[0]) != TABLE_HEADER or set(lines[1].replace("|", "").strip()) != {"-"}:
        raise DatasheetError(f"{path}: the header is not signoff's ({lines[0]})")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = split_row(line)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}, line {number}: {len(cells)} cells, not {len(TABLE_HEADER)}")
        match = STATUS.fullmatch(cells[7])
        if not match:
            raise DatasheetError(f"{path}, line {number}: unknown status '{cells[7]}'")
        row = TableRow(*cells[:7], VERDICTS[match.group(1)], bool(match.group(2)))
        figures = (row.worst, row.least, row.greatest)
        if (row.verdict == "not measured") != (figures == ("", "", "")):
            raise DatasheetError(f"{path}, line {number}: status '{cells[7]}' does not fit its figures")
        for figure in figures:
            if figure:
                number_of(figure, f"{path}, line {number}")
        rows.append(row)
    return rows


def split_row(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in line[1:-1].split("|")]


def number_of(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def read_values(path):
    reader = csv.reader(read_text(path, "values").splitlines())
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not signoff's ({header})")
    values = {}
    for number, record in enumerate(reader, 2):
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {number}: {len(record)} fields, not {len(VALUES_HEADER)}")
        name, where, value, unit, _ = record
        values.setdefault(name, []).append((where, number_of(value, f"{path}, line {number}"), unit))
    return values


# JOINED RESULTS

@dataclass
class Result:
    spec: SpecRow
    row: TableRow
    source: str

    @property
    def bench(self):
        return self.spec.figure.split(".", 1)[0]


def join(spec_rows, table, values, where):
    by_about = {}
    for spec in spec_rows:
        if spec.about in by_about:
            raise DatasheetError(f"rows {by_about[spec.about].name} and {spec.name} share their about text, "
                                 f"so the run's table cannot tell them apart")
        by_about[spec.about] = spec
    results = []
    for row in table:
        spec = by_about.pop(row.about, None)
        if spec is None:
            raise DatasheetError(f"{where}: row '{row.about}' is not a [[spec]] row of the configuration, "
                                 f"or appears twice")
        if spec.stretch != row.stretch:
            kind = "a stretch row" if spec.stretch else "a row that gates sign-off"
            raise DatasheetError(f"{where}: row {spec.name} is {kind} in the configuration but not in the run")
        check_values(spec.name, row, values.pop(spec.name, []), where)
        results.append(Result(spec, row, source_of(spec.figure)))
    if by_about:
        raise DatasheetError(f"{where}: the run has no row for {', '.join(spec.name for spec in by_about.values())}")
    if values:
        raise DatasheetError(f"{where}: values of rows that its table lacks: {', '.join(sorted(values))}")
    return results


def check_values(name, row, values, where):
    if row.verdict == "not measured":
        if values:
            raise DatasheetError(f"{where}: row {name} reads not measured but has {len(values)} values")
        return
    if not values:
        raise DatasheetError(f"{where}: row {name} is measured in the table but has no values")
    numbers = [value for _, value, _ in values]
    units = {unit for _, _, unit in values}
    if units != {row.unit}:
        raise DatasheetError(f"{where}: row {name} is in {row.unit or 'no unit'} but its values in {sorted(units)}")

    def same(text, value):
        return math.isclose(float(text), value, rel_tol=2e-4, abs_tol=1e-12)

    if not (same(row.least, min(numbers)) and same(row.greatest, max(numbers))):
        raise DatasheetError(f"{where}: row {name} spans {row.least} to {row.greatest} in the table but "
                             f"{min(numbers):g} to {max(numbers):g} in the values, so they are not of one run")
    limited = row.verdict != "measured (no limit)"
    if limited and not (same(row.worst, min(numbers)) or same(row.worst, max(numbers))):
        raise DatasheetError(f"{where}: row {name}'s worst figure {row.worst} is neither its least nor greatest")
    if row.where not in {corner for corner, _, _ in values}:
        raise DatasheetError(f"{where}: row {name}'s worst figure is at '{row.where}', where it has no value")


def read_run(run, config, root):
    spec_rows = read_config(config, root)
    table = read_table(run / "table.md")
    values = read_values(run / "values.csv")
    return join(spec_rows, table, values, run)


# PROJECT TEXTS

def fenced_block(readme):
    match = re.search(r"(?ms)^```[^\n]*\n(.*?)^```", readme)
    if not match:
        raise DatasheetError("README.md has no block diagram (no fenced block)")
    return match.group(1).rstrip("\n").splitlines()


def markdown_section(text, heading):
    lines = text.splitlines()
    try:
        start = lines.index(heading) + 1
    except ValueError:
        raise DatasheetError(f"README.md has no section '{heading}'") from None
    end = start
    while end < len(lines) and not lines[end].startswith(("#", "![")):
        end += 1
    return lines[start:end]


def loop_steps(readme):
    body = markdown_section(readme, "### Loop steps on transistors")
    if not re.search(r"\b(?:at|commit) [0-9a-f]{7,40}\b", " ".join(body)):
        raise DatasheetError("README.md: the loop steps name no run (a commit)")
    blocks, paragraph, table = [], [], []
    for line in body + [""]:
        if line.startswith("|"):
            table.append([inline_code(cell) for cell in split_row(line)])
            continue
        if table:
            blocks.append(markdown_table(table))
            table = []
        if line.strip():
            paragraph.append(inline_code(line.strip()))
        elif paragraph:
            blocks.append(paragraph)
            paragraph = []
    if not any(block[0].startswith(".. list-table::") for block in blocks):
        raise DatasheetError("README.md: the loop steps hold no table")
    return blocks


def inline_code(text):
    return re.sub(r"`([^`]+)`", r"``\1``", text)


def markdown_table(rows):
    if len(rows) < 3 or set("".join(rows[1])) != {"-"}:
        raise DatasheetError("README.md: the loop steps' table has no header")
    return list_table([rows[0]] + rows[2:], escape_cells=False)


def register_map(text):
    lines = text.splitlines()
    try:
        start = lines.index("Register map")
    except ValueError:
        raise DatasheetError("doc/registers.rst has no 'Register map'") from None
    begin = next((index for index in range(start, len(lines)) if lines[index].startswith(".. list-table::")), None)
    if begin is None:
        raise DatasheetError("doc/registers.rst: the register map has no list-table")
    end = begin + 1
    while end < len(lines) and (not lines[end].strip() or lines[end].startswith(" ")):
        end += 1
    block = lines[begin:end]
    while block and not block[-1].strip():
        block.pop()
    if "Address" not in "\n".join(block):
        raise DatasheetError("doc/registers.rst: the register map's table has no Address column")
    return block


# PORTS

MACRO_PORTS = [
    (("vdd",), "supply", "1.2 V supply"),
    (("vss",), "supply", "ground"),
    (("ref",), "input", "133.33 MHz reference"),
    (("band2", "band1", "band0"), "input", "band code, 0 the fastest band and 7 the slowest"),
    (("nsel1", "nsel0"), "input", "ratio, N = nsel + 4"),
    (("en_analog",), "input", "enables the bias, the ring and the divider"),
    (("en_pump",), "input", "enables both charge pumps"),
    (("en_pfd",), "input", "enables the PFD"),
    (("en_out",), "input", "enables the output buffer, glitch-free on both edges"),
    (("hold",), "input", "isolates C1 to hold vctrl in standby"),
    (("preset",), "input", "presets vctrl to the level that psel selects"),
    (("psel1", "psel0"), "input", "preset level, 00 mid-window (0.42 of vdd), 01 V_lo (0.36), 10 V_hi (0.48)"),
    (("div_rst",), "input", "holds the divider"),
    (("clk_out",), "output", "output clock at N times the reference, for a 200 fF load"),
    (("div_clk",), "output", "divided clock to the logic"),
    (("late",), "output", "phase error outside the lock window, or a missing edge"),
    (("ref_clk",), "output", "buffered reference that clocks the logic"),
]

LOGIC_PORTS = [
    (("clk_ref",), "input", "reference clock, from ref_clk"),
    (("rst_n",), "input", "asynchronous reset, active low"),
    (("sleep",), "input", "standby request, combined with CTRL.STANDBY"),
    (("reg_addr[2:0]", "reg_wdata[7:0]", "reg_we"), "input", "register port, written on the rising edge of clk_ref"),
    (("reg_rdata[7:0]",), "output", "register read data, following reg_addr without a clock"),
    (("div_clk", "late"), "input", "from allstow_pll"),
    (("band[2:0]", "nsel[1:0]", "en_analog", "en_pump", "en_pfd", "hold", "preset", "psel[1:0]", "div_rst",
      "en_out"), "output", "controls of allstow_pll"),
    (("lock",), "output", "lock flag"),
    (("lock_lost",), "output", "sticky loss of lock (STATUS.LOST)"),
    (("cal_error",), "output", "the band search found no band (STATUS.CAL_ERROR)"),
]

PIN_DIRECTIONS = {"ipin": "input", "opin": "output", "iopin": "supply"}


def schematic_pins(text):
    pins = re.findall(r"devices/(ipin|opin|iopin)\.sym\}.*?\blab=([\w\[\]:]+)", text)
    return {label: PIN_DIRECTIONS[kind] for kind, label in pins}


def module_ports(text, module):
    text = re.sub(r"//[^\n]*", "", text)
    header = re.search(rf"(?s)\bmodule\s+{module}\b(.*?)\);", text)
    if not header:
        raise DatasheetError(f"no module {module} with ports")
    ports = {}
    declarations = re.findall(r"\b(input|output|inout)\s+logic\s*(\[[^\]]*\])?\s*(\w+)", header.group(1))
    for direction, width, name in declarations:
        ports[name + width.replace(" ", "")] = direction
    return ports


def check_ports(table, found, where):
    listed = {name: direction for names, direction, _ in table for name in names}
    if listed != found:
        differ = sorted(set(listed.items()) ^ set(found.items()))
        raise DatasheetError(f"the port table of {where} differs from its source: {differ}")


# RENDERING

UNITS = {"us": "µs", "uA": "µA", "uW": "µW", "kohm": "kΩ"}
PLOTS = [
    ("tuning.png", "Ring bands from V_hi to V_lo at the three corners (ring bench, extracted), made by "
                   "``python3 -m allstow.plots`` from the {plots_run}."),
    ("lock.png", "The transistor loop at 800 MHz and typical through its release, quiet lock, 300 ps phase step "
                 "and 0.8 % frequency step (loop bench, extracted), made by ``python3 -m allstow.plots`` from the "
                 "{plots_run}."),
    ("phase_noise.png", "Phase noise of the noise budget (``make budget``, estimate)."),
    ("ring_layout.png", "The vco's drawn layout, made by ``make ring-plot``."),
    ("logic_layout.png", "The logic's routed layout (routed logic)."),
]
PLOT_NAMES = {"tuning.png": "band plot", "lock.png": "lock plot", "phase_noise.png": "phase noise plot",
              "ring_layout.png": "ring layout", "logic_layout.png": "logic layout"}


def escape(text):
    if text and not re.search(r"\w", text):
        return "\\" + text
    text = re.sub(r"([*`|\\])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def list_table(rows, widths=None, escape_cells=True):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in rows:
        for index, cell in enumerate(row):
            cell = escape(cell) if escape_cells else cell
            lines.append(("   * -" if index == 0 else "     -") + (" " + cell if cell else ""))
    return lines


def heading(text, mark):
    return [text, mark * len(text), ""]


def corner_text(where):
    parts = where.split()
    if not parts:
        return ""
    words = [parts[0]]
    index = 1
    while index < len(parts):
        part = parts[index]
        if part == "sample" and index + 1 < len(parts):
            words.append(f"sample {parts[index + 1]}")
            index += 2
            continue
        key, _, value = part.partition("=")
        words.append({"temp": f"{value} °C", "vdd": f"{value} V"}.get(key, part.replace("=", " = ")))
        index += 1
    return ", ".join(words)


def count_phrase(results):
    parts = []
    for verdict in VERDICTS.values():
        count = sum(result.row.verdict == verdict for result in results)
        if count:
            parts.append(f"{count} {'is' if count == 1 else 'are'} {verdict}")
    return series(parts)


def series(parts):
    return parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]


def results_table(results):
    rows = [["Row", "Figure", "Limit", "Worst", "Corner", "Least", "Greatest", "Unit", "Status", "Bench, source"]]
    for result in results:
        row = result.row
        status = row.verdict + (", stretch" if row.stretch else "")
        rows.append([result.spec.name, row.about[0].upper() + row.about[1:], row.limit, row.worst,
                     corner_text(row.where), row.least, row.greatest, UNITS.get(row.unit, row.unit), status,
                     f"{result.bench} bench, {result.source}"])
    return list_table(rows, widths=[12, 28, 9, 7, 8, 7, 7, 5, 8, 9])


def render(results, run_name, plots_run, diagram, registers, steps, images):
    lines = [f'.. Generated by make datasheet RUN_NAME="{run_name}" from that run\'s spec folder. '
             f"Regenerate it rather than edit it.", ""]
    lines += heading("Allstow datasheet", "=")
    lines += [
        "Allstow is the clock PLL of a DDR3 PHY in IHP SG13G2 1.2 V CMOS. It multiplies a 133.33 MHz reference "
        "by N = 4, 5 or 6 into the 533.3, 666.7 and 800 MHz interface clocks.",
        "",
        "The loop is a self-biased ring PLL after Maneatis. Three symmetric-load stages with a replica bias make "
        "the ring, and eight bands of switched cap_cmim cover the corners. Both charge pumps mirror their current "
        "from the ring's bias. The integral pump charges C1 (60 pF) on vctrl, and the proportional pump drives "
        "vbp, the replica buffer's output, in place of a filter resistor. The loop's damping and bandwidth "
        "therefore follow the ring's bias and the reference.",
        "",
        "The analog macro ``allstow_pll`` is run by the logic ``allstow_ctrl``, written in SystemVerilog and "
        "clocked by the reference. The logic searches the band, detects lock and loss of lock, holds vctrl on C1 "
        "in standby and relocks on wake. Every control, the reference and the clocks returned to the logic pass "
        "through kit buffers inside the macro.",
        "",
    ]

    lines += heading("Block diagram", "-")
    lines += ["::", ""] + ["   " + line if line.strip() else "" for line in diagram] + [""]

    lines += heading("Ports", "-")
    lines += ["The macro ``allstow_pll`` has these ports. Every enable is active high.", ""]
    lines += list_table([["Port", "Direction", "Function"]]
                        + [[", ".join(names), direction, text] for names, direction, text in MACRO_PORTS],
                        widths=[25, 12, 63])
    lines += ["", "The logic ``allstow_ctrl`` has these ports.", ""]
    lines += list_table([["Port", "Direction", "Function"]]
                        + [[", ".join(names), direction, text] for names, direction, text in LOGIC_PORTS],
                        widths=[25, 12, 63])
    lines.append("")

    lines += heading("Registers", "-")
    lines += ["The logic is reached through a byte-wide register port. A register is written on the rising edge "
              "of ``clk_ref`` while ``reg_we`` is high, and ``reg_rdata`` follows ``reg_addr`` without a clock. "
              "Unused addresses and bits read as zero.", ""]
    lines += registers + [""]

    lines += heading("Results", "-")
    gating = [result for result in results if not result.spec.stretch]
    stretch = [result for result in results if result.spec.stretch]
    lines += [f"Every figure of this table comes from the {run_name}, read from the table and values that "
              f"signoff left in its spec folder. Each row gives the worst figure over the corners and samples, "
              f"the corner where it fell, and the least and greatest figure. Of the {len(gating)} rows that gate "
              f"sign-off, {count_phrase(gating)}."
              + (f" Of the {len(stretch)} stretch rows, which gate nothing, {count_phrase(stretch)}."
                 if stretch else ""), ""]
    used = sorted({result.source for result in results}, key=list(SOURCES).index)
    lines += ["The source of each figure follows from the bench that prints it.", ""]
    lines += list_table([["Source", "What is simulated"]] + [[source, SOURCES[source]] for source in used],
                        widths=[25, 75])
    lines.append("")
    lines += results_table(results) + [""]

    lines += heading("Loop steps on transistors", "-")
    lines += ["These figures do not come from the run above. They are recorded in the README with their own "
              "runs of ``make loop-steps`` on the extracted loop.", ""]
    for block in steps:
        lines += block + [""]

    lines += heading("Plots", "-")
    missing = []
    for name, caption in PLOTS:
        if name in images:
            lines += [f".. figure:: img/{name}", "   :width: 90%", "",
                      "   " + caption.format(plots_run=plots_run), ""]
        else:
            missing.append(f"the {PLOT_NAMES[name]} (img/{name})")
    if missing:
        lines += ["Not made yet: " + series(missing) + ".", ""]
    return "\n".join(lines)


# COMMAND

def build(args):
    root = Path.cwd()
    results = read_run(args.run, args.config, root)
    readme = read_text(args.readme)
    check_ports(MACRO_PORTS, schematic_pins(read_text(args.schematic)), "allstow_pll")
    check_ports(LOGIC_PORTS, module_ports(read_text(args.rtl), "allstow_ctrl"), "allstow_ctrl")
    images = {name for name, _ in PLOTS if (args.out.parent / "img" / name).is_file()}
    return render(results, args.run_name, args.plots_run or args.run_name, fenced_block(readme),
                  register_map(read_text(args.registers)), loop_steps(readme), images)


def read_text(path, what="file"):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"no {what} at {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allstow.datasheet")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/allstow/spec"))
    parser.add_argument("--run-name", required=True)
    parser.add_argument("--plots-run")
    parser.add_argument("--config", type=Path, default=Path("signoff/allstow.toml"))
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    parser.add_argument("--registers", type=Path, default=Path("doc/registers.rst"))
    parser.add_argument("--schematic", type=Path, default=Path("xschem/allstow_pll.sch"))
    parser.add_argument("--rtl", type=Path, default=Path("rtl/allstow_ctrl.sv"))
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet.rst"))
    args = parser.parse_args(argv)
    if not args.run_name.strip():
        print("datasheet: the run needs a name (--run-name)", file=sys.stderr)
        return 1
    try:
        text = build(args)
    except DatasheetError as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"datasheet: {args.out} from {args.run}, {len(text.splitlines())} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
