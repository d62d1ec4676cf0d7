#!/usr/bin/env python3
"""Write the README's table of results from the values.csv of signoff runs.

Usage: results_table.py RUN_NAME CONFIG VALUES_CSV [CONFIG VALUES_CSV ...]

Each CONFIG is a signoff configuration (its included limits file is read too) and VALUES_CSV the
spec/values.csv that `signoff run` left for it. Every [[spec]] row gets one line with its limit,
the least and greatest of its values at each corner (mismatch samples, cases or loops), and the
netlist that signoff names. signoff names a bench "schematic" while any of its cells is, so a
row whose deck holds a cell that the configuration gives a layout also names that cell as
extracted. A corner that the row leaves out reads "not judged", and a row with
no value in the file reads "not run", so a missing figure shows in the table instead of
vanishing. The output is Markdown on standard output.
"""
import csv
import os
import re
import sys
import tomllib

CORNERS = ["tt_1v80_27c", "ss_1v62_0c", "ff_1v98_70c"]


def load_config(config):
    """Return the [[spec]] rows, [[bench]] tables and [[cell]] tables of a configuration and of
    every file it includes, rows in order."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows, benches, cells = [], {}, []
    include = data.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        more_rows, more_benches, more_cells = load_config(path)
        rows += more_rows
        benches.update(more_benches)
        cells += more_cells
    benches.update({bench["name"]: bench for bench in data.get("bench", [])})
    return rows + data.get("spec", []), benches, cells + data.get("cell", [])


def deck_cells(deck, seen=None):
    """Return the subcircuit names that a deck and the files it includes instantiate."""
    seen = set() if seen is None else seen
    if deck in seen or not os.path.isfile(deck):
        return set()
    seen.add(deck)
    names = set()
    with open(deck) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".include":
                path = os.path.join(os.path.dirname(deck), words[1].strip("'\""))
                names |= deck_cells(os.path.normpath(path), seen)
            elif re.match(r"[xX]", words[0]) and len(words) > 2:
                names.add(words[-1])
    return names


def drawn_cells(benches, cells):
    """Return, for each bench with a deck, the cells with a layout that its deck instantiates."""
    drawn = {cell["name"] for cell in cells if cell.get("layout")}
    return {name: sorted(drawn & deck_cells(bench["deck"]))
            for name, bench in benches.items() if "deck" in bench}


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "none"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def number(value):
    return f"{value:.4g}"


def main(argv):
    if len(argv) < 4 or len(argv) % 2 != 0:
        sys.exit(__doc__)
    run = argv[1]
    for values_csv in argv[3::2]:
        if not os.path.isfile(values_csv):
            sys.exit(f"results_table: no {values_csv}")
    print(f"| Row | Limit | Unit | {' | '.join(CORNERS)} | Netlist |")
    print("|---|---|---|---|---|---|---|")
    for config, values_csv in zip(argv[2::2], argv[3::2]):
        values = {}
        with open(values_csv, newline="") as handle:
            for line in csv.DictReader(handle):
                corner = line["where"].split()[0]
                values.setdefault(line["row"], {}).setdefault(corner, []).append(
                    (float(line["value"]), line["netlist"]))
        rows, benches, cell_tables = load_config(config)
        drawn_by_bench = drawn_cells(benches, cell_tables)
        for row in rows:
            name = row["name"]
            cells, netlists = [], set()
            judged = row.get("corners")
            for corner in CORNERS:
                if judged and corner not in judged:
                    cells.append("not judged")
                    continue
                found = values.get(name, {}).get(corner)
                if not found:
                    cells.append("not run")
                    continue
                numbers = [value for value, _ in found]
                netlists.update(netlist for _, netlist in found)
                low, high = min(numbers), max(numbers)
                text = number(low) if low == high else f"{number(low)} to {number(high)}"
                if len(numbers) > 1:
                    text += f" ({len(numbers)} values)"
                cells.append(text)
            netlist = ", ".join(sorted(netlists)) or "none"
            drawn = drawn_by_bench.get(row.get("figure", "").split(".")[0], [])
            if netlists == {"schematic"} and drawn:
                netlist += f" with {', '.join(drawn)} extracted"

            # A command bench's figures come from the logic, or from the model and its block decks
            bench = benches.get(row.get("figure", "").split(".")[0], {})
            if "command" in bench and netlists:
                if "no_corners" in bench:
                    netlist = "logic"
                else:
                    laid_out = {cell["name"] for cell in cell_tables if cell.get("layout")}
                    extracted = sorted(set(bench.get("cell", [])) & laid_out)
                    netlist = "model, blocks on the schematic" + (f" with {', '.join(extracted)} extracted" if extracted else "")
            print(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | {' | '.join(cells)} | {netlist} |")
    print()
    print(f"Generated by scripts/results_table.py from the values.csv of {run}.")


if __name__ == "__main__":
    main(sys.argv)
