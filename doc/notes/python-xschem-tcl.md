# Leaf netlists without a .subckt line

## Symptom

The sizing run stopped before ngspice with "no .subckt lna_cascode line". In build/spice every leaf netlist had its subcircuit lines commented out (`**.subckt lna_cascode ...` and `**.ends`), so no deck could instance the cell.

## Cause

xschem 3.4.7 keeps only the last `--tcl` option. The netlist rule passes `--tcl 'set top_is_subckt 1'` and then `--tcl 'set undo_type memory'`, so the second one replaces the first and the top level is netlisted as a plain deck. We checked this by netlisting lna_load both ways into a scratch folder:

| Options | First line of the cell |
|---|---|
| `--tcl 'set top_is_subckt 1'` | `.subckt lna_load VDD RFOUT VSS` |
| `--tcl 'set top_is_subckt 1' --tcl 'set undo_type memory'` | `**.subckt lna_load VDD RFOUT VSS` |
| `--tcl 'set top_is_subckt 1; set undo_type memory'` | `.subckt lna_load VDD RFOUT VSS` |

## Fix

Both settings must go in one `--tcl` option, separated by a semicolon, as in the last row. The sizing routine checks for the `.subckt` line and names top_is_subckt when it is missing.
