import difflib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# name: (file, first lines, [(text, replacement), ...]), each text found exactly once
FAULTS = {
    "guard_ring_removed": (
        "src/sg13prims/switch.py",
        "Deliberate test bug: pa_switch is drawn without its p-well, isolation and substrate rings.\n"
        "The guard check must fail on the GDS built from this copy.\n",
        [("        nest.place(cell)\n", "        # ring placement dropped\n")]),
    "drain_stub_narrow_one_unit": (
        "src/sg13prims/switch.py",
        "Deliberate test bug: the TopMetal1 output stub of the second unit is drawn at a third of its width.\n"
        "LVS still passes, because the narrow stub lands on the full-width output bar. The symmetry check must fail.\n",
        [("            self.draw_unit_links(cell, letter, left, v)\n",
          "            self.draw_unit_links(cell, letter, left, v, narrow=index == 1)\n"),
         ("    def draw_unit_links(self, cell, letter, left, v):\n",
          "    def draw_unit_links(self, cell, letter, left, v, narrow=False):\n"),
         ("        stub = self.stub_width()\n        x1 = snap(left + (width - stub) / 2)\n",
          "        stub = snap(self.stub_width() / 3) if narrow else self.stub_width()\n"
          "        x1 = snap(left + (width - stub) / 2)\n"),
         ("        self.stacks[\"output_row\"].draw_at(cell, x1, rows[f\"OUT{side}\"][0])\n",
          "        row = rows[f\"OUT{side}\"]\n"
          "        ViaStack(bottom=\"TopMetal1\", top=\"TopMetal2\", width=f\"{stub} um\", height=f\"{snap(row[1] - row[0])} um\",\n"
          "                 current=\"0 mA\").draw_at(cell, x1, row[0])\n")]),
    "units_swapped": (
        "src/sg13prims/switch.py",
        "Deliberate test bug: the first two units of the array, one of each side, are exchanged in the layout only.\n"
        "A B A B is drawn as B A A B. LVS still passes, because the unit nodes carry no labels. "
        "The symmetry check must fail.\n",
        [("        for index, letter in enumerate(self.pattern):\n            left = self.unit_x(index)\n",
          "        for index, letter in enumerate(self.pattern[1::-1] + self.pattern[2:]):\n"
          "            left = self.unit_x(index)\n")]),
    "gate_via_removed_one_unit": (
        "src/sg13prims/switch.py",
        "Deliberate test bug: the Via1 stack from the gate sheet of the third unit to its gate row is left out.\n"
        "The gates of that unit are then open, so LVS fails as well. The symmetry check must fail.\n",
        [("            self.draw_unit_links(cell, letter, left, v)\n",
          "            self.draw_unit_links(cell, letter, left, v, gate_via=index != 2)\n"),
         ("    def draw_unit_links(self, cell, letter, left, v):\n",
          "    def draw_unit_links(self, cell, letter, left, v, gate_via=True):\n"),
         ("        self.stacks[\"gate_row\"].draw_at(",
          "        if gate_via:\n            self.stacks[\"gate_row\"].draw_at(")]),
    "drain_strap_narrow": (
        "src/sg13prims/switch.py",
        "Deliberate test bug: the TopMetal1 output stub of the first unit (side P) is drawn 0.5 um wide between\n"
        "its output bar and its OUTP row, where it carries the drain current of the whole unit. At 15 mA/um that\n"
        "is 7.5 mA, below the simulated RMS current of a unit. The current_density check must fail.\n",
        [("            self.draw_unit_links(cell, letter, left, v)\n",
          "            self.draw_unit_links(cell, letter, left, v, narrow=index == 0)\n"),
         ("    def draw_unit_links(self, cell, letter, left, v):\n",
          "    def draw_unit_links(self, cell, letter, left, v, narrow=False):\n"),
         ("        rect(cell, \"TopMetal1\", x1, rows[\"OUTP\"][0], snap(x1 + stub), v[\"top\"])\n",
          "        if narrow:\n"
          "            middle = snap(x1 + stub / 2)\n"
          "            rect(cell, \"TopMetal1\", middle - 0.25, rows[\"OUTP\"][0], middle + 0.25, v[\"top\"])\n"
          "        else:\n"
          "            rect(cell, \"TopMetal1\", x1, rows[\"OUTP\"][0], snap(x1 + stub), v[\"top\"])\n")]),
    "lines_off_pcell": (
        "src/sg13prims/mos.py",
        "Deliberate test bug: the library places every source and drain line 0.33 um right of the PCell's Metal1 "
        "lines.\nThe tests that compare the drawn lines with the PCell's own geometry must fail.\n",
        [("ACTIV_EDGE = 0.07 ", "ACTIV_EDGE = 0.40 ")]),
}


def patch_text(name):
    path, header, edits = FAULTS[name]
    before = (ROOT / path).read_text()
    after = before
    for text, replacement in edits:
        if after.count(text) != 1:
            raise SystemExit(f"{name}: {text!r} is found {after.count(text)} times in {path}")
        after = after.replace(text, replacement)
    diff = difflib.unified_diff(before.splitlines(keepends=True), after.splitlines(keepends=True),
                                f"a/{path}", f"b/{path}")
    return header + "\n" + "".join(diff)


def main(names):
    for name in names or sorted(FAULTS):
        (Path(__file__).parent / f"{name}.patch").write_text(patch_text(name))
        print(f"faults: {name}.patch written")


if __name__ == "__main__":
    main(sys.argv[1:])
