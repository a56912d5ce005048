# Method notes

AXLE characterises the read of the macro from a replica of its critical path, simulated in ngspice with the kit's models. These notes describe how the replica is built, how a read is simulated and measured, and which values go into the Liberty file.

## Source netlists

Magic extracts each block of the macro from the kit's `.mag` views with C and coupling C, `cthresh 0` and no R, and netlists every extraction twice: hierarchically, for the devices and the cell hierarchy, and flat, for the capacitors. The two do not add up to the same capacitance at cell boundaries, and the flat netlist is the one Magic's own flattening gives.

| block | kit subcircuit |
|---|---|
| control logic, both ports | `control_logic_rw`, `control_logic_r` |
| address, data and mask flops | `row_addr_dff`, `col_addr_dff`, `data_dff`, `wmask_dff` |
| decoders and wordline drivers | `port_address`, `port_address_0` |
| precharge, column mux, sense amplifiers, write drivers | `port_data`, `port_data_0` |
| replica columns | `replica_column`, `replica_column_0` |
| dummy rows | `dummy_array` |
| column decode | `pinvbuf` |

The levels above the blocks (the macro, the bank and `replica_bitcell_array`) come from the kit's SPICE, for their connectivity only; their own wiring is not extracted (see the pending list). Each block's extracted subcircuit takes the kit's name and port order, and its inner cells are renamed after the block, because one Magic cell can come out with different ports in different blocks.

The bit cell array is built from two tiles of 3 columns by 4 rows, placed as the kit's `bitcell_array` places them, one with an even middle column and one with an odd one. Extracting the whole array with Magic's hierarchical adjustment took longer than 20 minutes, so it is not done. Each unit cell of the array is the middle cell of a tile (rows 1 and 2, for the two row parities) with the devices on its storage nodes, its share of the line devices (the L = 0.08 um taps, which abutting cells share) and its share of every capacitor:

- a capacitor along a bitline is divided by the 4 rows, and one along a wordline by the 3 columns;
- a capacitor between two neighbouring cells' lines is split between the two cells;
- a capacitor between a line and another cell's storage node belongs to that cell.

The array holds 128 by 64 unit cells, each connected to its own lines and to its neighbours' lines for the shared capacitors. The victim's BL0 comes to 97 fF in the source netlist against 88 fF for the replica column's BL0 from its own block extraction.

## Replica

The replica is the source netlist reduced by explicit rules, written in `src/replica.rs`:

- Nets that are static during the read are tied to a supply: the macro's inputs, the outputs of the address, data and mask flops (the flops stay as load on `clk_buf`), the column select lines, and the decoder outputs of every row that is not read.
- Nets that behave alike are merged into one: the wordlines of the rows that are not read (per port), the bitlines of the columns that are cut (by port, polarity and column parity), and the sense amplifier inputs and outputs of the bits that are cut.
- Sibling instances of one cell whose port nets (after the rules above) and stored data agree are written once with a multiplier. Without R in the extraction they are in parallel, so this is exact; the capacitors of the copies are moved onto the kept copy and add up.
- An instance whose ports are all static is left out, and so is the decoder, whose two moving outputs are sources in the deck. A net left with no device terminal is static, and its capacitors go to ground.
- Transistors in parallel are written as one with their multipliers added.

The victim is column 30. Its two neighbouring columns are the ones whose lines couple most to its lines in the extraction (column 29's BL0 by 23 fF, column 31's BR1 by 10 fF), and they are kept with the victim's mux partner at transistor level. The victim cell stores '1' in the rows that are read; every other cell of its column stores '0', which leaks most against a '1' read. The neighbours in the rows that are read store the value that keeps their most coupled line at VDD. Cut columns store '0'.

| scenario | port 0 reads | port 1 reads |
|---|---|---|
| A, shared pull-down | row 64 | row 64 |
| B, quiet neighbours | row 64 | row 66 |

The replica keeps about 1,750 (A) and 2,140 (B) device lines. Its number of device terminals on `clk_buf`, `wl_en`, `s_en`, `p_en_bar`, `rbl_bl`, `rbl_wl` and the wordline of the row read equals the kit's SPICE for each port, with multipliers counted, and `axle replica` fails otherwise.

## Decks

With the clock high this macro's self-timed precharge has ended and every bitline floats at VDD. An operating point cannot hold a floating node: it settled with the replica bitline leaked to 0.29 V and the precharge held off, a state no clocked cycle reaches. The operating point is therefore taken with the clock low, inside a finished read of the victim's '1', with the cell states, the slave latches of the control flops and the victim's sense amplifier latch set by `.nodeset`. The transient then runs two clock cycles:

1. The clock rises, the flops capture `csb` and `web`, and the precharge pulse restores the lines. The decoder moves to a row that stores '0' in the victim's column in the middle of the high time.
2. The falling edge reads that '0' (not measured). The rising edge and the high time follow, and the decoder moves back to the victim's row.
3. The falling edge reads the victim's '1', which is measured, and the next rising edge ends it.

So each measured read follows one unmeasured read of each value. A deck that measured the first read after a '0' operating point agreed within 0.6 ps on port 0 at tt, but port 1 came out 566 ps earlier, because the sense amplifier's history differs; the tables use the two-cycle deck. One ngspice input runs every table point of a corner and scenario in a `.control` loop, with `alter` on the clock source and the loads.

The clock is a straight ramp whose 10-90 % time is the table's transition, with the high, low and tail times of each corner from `decks/read.toml`. Each point runs at most 20 ps per time step.

## Measurements

| figure | definition |
|---|---|
| `cell_rise` of the read arc | 50 % of the falling clock to 50 % of dout rising, first crossing after the edge, before the next rising edge |
| `rise_transition` | dout 10 % to 90 % in the same window |
| `cell_fall` of the return to zero | 50 % of the rising clock to 50 % of dout falling, after that edge |
| `fall_transition` | dout 90 % to 10 % in the same window |
| dout low while the clock is high | the highest dout in the second half of the high time before the read, and in the last tenth of the tail, each below 10 % of VDD |
| stage delays | 50 % of the falling clock to 50 % of `clk_buf`, `wl_en`, the wordline, `rbl_bl` and `s_en` |
| read margin | the split between the victim's sense amplifier inputs when `s_en` crosses 50 % |

A measure with no edge in its window, a missing value and any ngspice error are errors that name the deck and the point.

## Judged values

For each point and port the read arc and its transition take the later of scenarios A and B, and the return to zero and its transition the earlier. The return to zero is the hold margin of a flop that captures dout at the rising edge, so the earlier value is the safe one; a single table serves both checks in OpenSTA. The return to zero is taken at the characterisation low time only, and the least over every permitted low time waits for the minimum pulse width (pending list).

The read arc keeps the kit's form (`falling_edge`, `non_unate`, `related_pin` the port's clock) with `cell_rise` and `rise_transition`. dout returns to zero: it is low while the clock is high and falls after the rising edge once `s_en` drops, so the return to zero is a second arc on the same pin with `timing_type : rising_edge` and `cell_fall` and `fall_transition`.

## Functional check and gates

Before the tables, one read at the middle of the table runs for each corner and scenario. A corner whose read fails (dout does not return low, or never rises) gets no tables; its run report gives the failure and the corner stands on the pending list. At the corner where the kit ships its Liberty (tt, 1.8 V, 25 C) the tables are compared with the shipped ones, pooled as `signoff` pools delays and slews and per table; a corner that misses is written to `build/left_out/` instead of `build/lib/` and stands on the pending list with its measured error.

## Input pin capacitance

The pin netlist holds the blocks that load the input pins (the address, data and mask flops and both control logic blocks) with their extracted capacitors, and leaves the bank out; the replica bitline input of the control logic is held at its precharged level. With both clocks low, each pin rises from 0 to VDD in turn (100 ps ramp, one pin every 2 ns) while every other pin stays put, and the charge drawn from the pin's own source over its window, divided by the swing, is its capacitance. A bus takes its largest bit. Each window opens 100 ps before its ramp, because ngspice's `integ` comes out about 1 % short when a window starts on a breakpoint.

Two hand calculations hold the method at one point each at tt, to 30 % of the simulated value:

| figure | hand | simulated |
|---|---|---|
| capacitance of `addr0[3]` (wire plus W·L·Cox + 2·W·Cov of the flop's input gates, from the model cards of their bins) | 6.51 fF | 5.68 fF |
| 10-90 % rise of the sense amplifier's output inverter at 1.72 fF, 0.8·VDD·C / I from a DC sweep of its pfet | 28.5 ps | 33.6 ps |

The read arc's transition is 0.65 ns at the same load, because dout follows the bitline through the sense amplifier until `s_en` fires, not the inverter's own edge.
