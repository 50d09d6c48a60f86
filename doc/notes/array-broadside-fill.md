# Array bench: all rows written at once

The first array bench filled every row in one cycle, with all sixteen WS low and WWL high, before writing the row
under test. The WZ driver of a column could not pull sixteen cells' B nodes low against their P2 devices: WZ stopped
at 0.75 V and B at 1.15 V at tt, so no 1 was written and sixteen bits read wrong. A product write never selects more
than one row, so the driver is sized for one.

The bench now starts every cell from `.ic` (benches/array_state.spice, typed out by benches/array_state.py) and
writes one row a run through the product's own path. At tt the extracted array then wrote and read both rows with
0 errors.
