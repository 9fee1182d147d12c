# Leaf schematics

The scripts in this folder draw the leaf cells in `cells/` with the shared library `schematic.py`, so you change a cell by editing its script rather than the `.sch` or `.sym` file. You regenerate every cell from the repository root with the loop below, and `make netlist` then netlists them into `build/netlist/`.

```
for script in ota quantizer clkgen dac_unit; do python3 tools/schematics/$script.py; done
```
