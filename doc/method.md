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

The levels above the blocks (the macro, the bank and `replica_bitcell_array`) come from the kit's SPICE for their connectivity. Each block's extracted subcircuit takes the kit's name and port order, and its inner cells are renamed after the block, because one Magic cell can come out with different ports in different blocks.

The bit cell array is built from two tiles of 3 columns by 4 rows, placed as the kit's `bitcell_array` places them, one with an even middle column and one with an odd one. Extracting the whole array with Magic's hierarchical adjustment took longer than 20 minutes, so it is not done. Each unit cell of the array is the middle cell of a tile (rows 1 and 2, for the two row parities) with the devices on its storage nodes, its share of the line devices (the L = 0.08 um taps, which abutting cells share) and its share of every capacitor:

- a capacitor along a bitline is divided by the 4 rows, and one along a wordline by the 3 columns;
- a capacitor between two neighbouring cells' lines is split between the two cells;
- a capacitor between a line and another cell's storage node belongs to that cell.

The array holds 128 by 64 unit cells, each connected to its own lines and to its neighbours' lines for the shared capacitors.

The replica columns (`replica_column`, `replica_column_0`) are extracted as blocks, and Magic's hierarchical netlist gives each of their cells the whole of every bitline tap that the layout shares with the abutting cell: port 1's replica bitline carried 260 taps where the extraction of the flattened layout has 130, and that delayed port 1's `s_en` by 62 ps at ff_n40C_1v95. Each L = 0.08 um tap device of those blocks therefore takes half its multiplier, and the terminal count against the kit's SPICE (Replica) halves the kit's replica-column taps in the same way, because the kit's SPICE gives each cell the whole tap too.

### Wiring of the whole macro

The wiring of the macro's top cell, of the bank and of `replica_bitcell_array`, and every capacitance between two blocks, comes from a second extraction: Magic flattens the layout of the whole macro, keeping its labels, and extracts it with the same settings (about 4 minutes of one core, `build/extract/whole.ext`). Every node of that extraction carries all the labels that touch it, each named by its place in the layout's hierarchy. A label reaches a net of the assembly through the layout's instances: each layout instance of a cell that the kit's SPICE also holds is matched to the kit's instance of that cell under the same parent, and where a parent places a cell more than once, by the nets its ports reach (the layout's `row_addr_dff_1` is port 0's address flop). A node whose labels reach two nets is an error.

The capacitors then come from two sources, without overlap:

- every capacitor between two nets that the flat extraction labels, or from one of them to the substrate, is the flat extraction's;
- every capacitor with at least one end on a node that carries no label (a node inside a cell, such as a latch node or a bit cell's storage node) is the blocks' or the tiles'.

A coupling to labelled metal of a cell that the assembly does not hold is tied to ground; a node whose labels all lie inside a block and reach no net of it (a stack node inside a gate) counts as a node with no label. We also summed the levels above the blocks as Magic's own reader sums a hierarchical extraction, each level extracted alone: that sum gave Magic's hierarchical extraction of the whole macro to 0.01 fF on every path net, but 22 fF more on `s_en0` (121.5 against 99.4 fF), 16 fF on `p_en_bar0` and 29 fF on `wl_en0` than the extraction of the flattened layout, and the tiles gave each victim bitline about 9 fF more. The flattened layout is what the whole-macro reference (Gates) is built from.

`axle replica` and the main job set the total capacitance of every path net of both ports in both scenarios, the column select lines, every dout bit and every input pin against the flat extraction's totals in `tests/cases/whole/totals.txt` (written by `axle totals`), within 5 % or 1 fF, and fail past it (`reports/capacitance.md`); the file must hold exactly those nets, each under the flat node its net reaches. All 148 nets lie within 0.64 of the limit; the worst are the replica wordlines, whose couplings to the replica cells' storage nodes come from the block.

## Replica

The replica is the source netlist reduced by explicit rules, written in `src/replica.rs`:

- Nets that are static during the read are tied to a supply: the macro's inputs, the outputs of the address, data and mask flops (the flops stay as load on `clk_buf`), and the decoder outputs of every row that is not read. The column select lines stay driven by their buffer (`pinvbuf`): during the precharge the rising bitlines couple the selected line up to 126 mV above VDD, which raises the level that the column mux restores at the sense amplifier, and the return to zero came 123 ps (port 0) and 159 ps (port 1) earlier at ff_n40C_1v95 than with the line tied to VDD.
- The victim's dout carries, beyond its own wire, the difference to the wire of the port's heaviest dout bit in the flat extraction (port 0's wires run from 6.7 to 9.4 fF, port 1's from 3.3 to 4.1 fF), because one table serves every bit of a port. The read and both transitions are then those of the heaviest bit; the return to zero of the lightest bit comes about 22 ps earlier on port 0 at ff_n40C_1v95 (8 ps per fF of the tables), which the pending list holds.
- Nets that behave alike are merged into one: the wordlines of the rows that are not read (per port), the bitlines of the columns that are cut (by port, polarity and column parity), and the sense amplifier inputs and outputs of the bits that are cut.
- Sibling instances of one cell whose port nets (after the rules above) and stored data agree are written once with a multiplier. Without R in the extraction they are in parallel, so this is exact; the capacitors of the copies are moved onto the kept copy and add up.
- An instance whose ports are all static is left out, and so is the decoder, whose two moving outputs are sources in the deck. A net left with no device terminal is static, and its capacitors go to ground.
- Transistors in parallel are written as one with their multipliers added.

The victim is column 30. Its two neighbouring columns are the ones whose lines couple most to its lines in the extraction (column 29's BL0 by 23 fF, column 31's BR1 by 10 fF), and they are kept with the victim's mux partner at transistor level. The victim cell stores '1' in the rows that are read; every other cell of its column stores '0', which leaks most against a '1' read. The neighbours in the rows that are read store the value that keeps their most coupled line at VDD. Cut columns store '0'.

| scenario | port 0 reads | port 1 reads |
|---|---|---|
| A, shared pull-down | row 64 | row 64 |
| B, quiet neighbours | row 64 | row 66 |

The replica keeps 1,766 (A) and 2,154 (B) device lines. Its number of device terminals on `clk_buf`, `wl_en`, `s_en`, `p_en_bar`, `rbl_bl`, `rbl_wl` and the wordline of the row read equals the kit's SPICE for each port, with multipliers counted, and `axle replica` fails otherwise.

## Full column

The full column is the reference that the replica's tables are set against. It is built from the same source netlist and stimulus as the replica (the ties of the macro's inputs and flop outputs, the decoder left to the deck's two sources, the stored data and the held states), but by connectivity instead of the replica's rules, and nothing in it is merged or multiplied (`src/column.rs`):

1. A switch-level evaluation gives every net its level while the clock moves: high, low or moving. Supplies, ties and held states keep their level, the clocks and the two decoder sources move, and every other net is high when pfets that are on connect it to a high net and no device that may conduct connects it to a low or moving one (low likewise, through nfets). A level that only the other kind of device passes comes out a threshold short, so such a net counts as moving. A net that nothing can drive keeps its last level, so a precharged line counts as moving. Every net starts as moving, and the evaluation sweeps until nothing changes (400 sweeps at most, else an error).
2. The path nets start as each port's `clk_buf`, `wl_en`, `s_en`, `p_en_bar`, `rbl_bl`, `rbl_wl`, the wordline read, the victim's bitlines, the sense amplifier inputs and dout. Every leaf cell with a drain, gate or source on a path net is kept whole, and every moving net on a gate of a kept device becomes a path net in turn, until nothing is added. A net driven by the deck ends the growth. A device that the stimulus holds on joins its two nets into one node, so its leaf is kept when either net is a moving net of a kept device (the selected column mux of every other bit comes in with that bit's sense amplifier). A moving net of a kept device that no kept channel joins to a static or driven net is an error.
3. A static net on the gate of a kept device whose drain or source is a path net keeps the leaves that drive it (the column select lines with their buffer, the wordlines of the rows not read with their drivers), so that it moves as the path couples into it; every other net that the stimulus holds static is tied to its level, unless it is a held state. A capacitor to a net that kept no device goes to that net's level, or to ground when the net moves.

So the full column holds the victim's column and the replica columns at full height, every cell of the rows read, the dummy row on each `rbl_wl`, both control blocks, all flops on `clk_buf`, all 32 sense amplifiers of each port with their selected column mux, the precharge of every column, every wordline driver and both column select buffers: 12,211 devices and 91,378 capacitors in scenario A and 13,975 and 94,758 in B, against 1,766 and 2,154 device lines in the replica. The path nets pass the same terminal count against the kit's SPICE as the replica's. The cells of the other columns keep only the rows read, so the neighbouring columns' lines carry fewer junctions than in the replica, which keeps those columns whole; their lines next to the victim stay at VDD in both scenarios.

The full column's operating point is hard to find: source stepping on the start-level deck had not finished after 4 minutes at ff_n40C_1v95. Its start-level deck therefore also sets by `.nodeset` every net whose level at the operating point follows from the stimulus (the clock low, the measured row selected, the victims' latches holding the '1' just read), from the same switch-level evaluation. A level that only the other kind of device passes is set 0.5 V short of its rail: the victim's bitline held by its cell through the access device settles at 1.31 V at tt_025C_1v80. Every guessed net must settle within a quarter of VDD of its guess, or the start-level deck is an error; this check found the other bits' sense amplifier inputs at 1.58 V against a guess of 0 V, before their column mux was kept.

### Unseen point

At every corner that gets a library (every corner that reads and that `signoff/pending` does not leave out), the table decks of both scenarios run the middle of the last interval of both indices (0.77 ns and 17.2 fF at ff_n40C_1v95), and the full column of both scenarios runs that point alone with the same deck. Where the clock-transition index is extended, that point is also the point between the last two added clock transitions (Clock-transition index), so it runs once. A corner that is left out gets no unseen point, because the gate judges the tables that a library is written from: tt_025C_1v80, left out on the kit median, ran it once in this issue (run 76ebc524f783, `reports/unseen_tt_025C_1v80.md`, worst row 0.22 of its limit), and CI's hour holds it no longer. Three comparisons are made there, for both ports:

- the tables' interpolation against the judged value of the full column's two scenarios (the later read, the earlier return to zero), which is what the library promises, and against that of the replica's own runs, which is the interpolation error alone;
- each scenario's replica point against its full column, for the four figures of the two arcs;
- the split at the sense amplifier inputs when `s_en` crosses 50 %, replica against full column.

The limit of a time is the larger of 5 % of the full column's value and 2 ps, and that of the split 5 %. A corner with any row past its limit is left out of the library and listed with its worst row. `reports/unseen_CORNER.md` gives every row and a histogram per arc of the error over its limit. `axle unseen` runs the same decks for `signoff`'s bench, with the full column built under the hierarchy of the netlist that `signoff` names, and prints the worst ratio; its decks are those of the main job, so it reads them from the cache.

## Decks

With the clock high this macro's self-timed precharge has ended and every bitline floats at VDD. An operating point cannot hold a floating node: it settled with the replica bitline leaked to 0.29 V and the precharge held off, a state no clocked cycle reaches. The operating point is therefore taken with the clock low, inside a finished read of the victim's '1'. The stored states are held there by `.ic`: every cell's storage nodes, the slave latches of the control flops and the victim's sense amplifier latch. `.ic` holds a node through the operating point and releases it for the transient, where `.nodeset` only guides the solver. With `.nodeset` alone the operating point at ff_n40C_1v95 left every bit cell at its metastable point (q = qb = 0.72 V), the victim fell to '0' and the corner seemed not to read. The transient then runs two clock cycles:

1. The clock rises, the flops capture `csb` and `web`, and the precharge pulse restores the lines. The decoder moves to a row that stores '0' in the victim's column in the middle of the high time.
2. The falling edge reads that '0' (not measured). The rising edge and the high time follow, and the decoder moves back to the victim's row.
3. The falling edge reads the victim's '1', which is measured, and the next rising edge ends it.

So each measured read follows one unmeasured read of each value. A deck that measured the first read after a '0' operating point agreed within 0.6 ps on port 0 at tt, but port 1 came out 566 ps earlier, because the sense amplifier's history differs; the tables use the two-cycle deck.

One ngspice input runs every table point of a corner and scenario in a `.control` loop. Each point starts with `reset`, which builds the circuit afresh from the parsed deck, and then sets its clock, its decoder sources and its loads with `alter`. Without `reset` a point's transient depended on the points run before it, although its operating point did not (all 2,839 node voltages and branch currents of the operating point agreed exactly): at ss_100C_1v60, scenario A, the read of point 4 came out 16.6 ps late when point 0 ran before it. With `reset` the last point of the loop over the whole grid gives every printed value of the same point run alone, at tt_025C_1v80 and at ss_100C_1v60 (the deck test now runs the whole grid at tt_025C_1v80 and ff_n40C_1v95, and points 0 and 4 at ss_100C_1v60, the pair in which the order was seen). `reset` keeps the expanded netlist, but every point solves its operating point again. Where Newton's first attempt converges (tt_025C_1v80 in 69 iterations, the ss corners in 57 to 66) that costs a few seconds. At ff_n40C_1v95 it did not, and ngspice's gmin stepping took 1,011 iterations and 61 s of the point's 124 s. The decks therefore set `gminsteps=0`, so that ngspice goes from a failed first attempt to source stepping: 385 iterations and 17 s at ff_n40C_1v95, with every printed value of that point unchanged, and the check decks of ss_n40C_1v40 (A), ss_100C_1v60 (A) and ss_150C_1v60 (B) printed every value as their earlier logs without the option did. The decoder switches sit in the middle of each point's own high times.

The operating point of every point is guided by start levels. Once per corner and scenario a start-level deck runs the read deck's circuit, with the same sources and `.ic` lines, through a transient of 1 ps, and ngspice prints its initial transient solution: the operating point with the stored states held. Every row of it becomes a `.nodeset` line, except the branch currents and the held nets, which keep their `.ic`. The check decks, the table decks and the checks at a longer high time of that corner and scenario include the file, and the clock and decoder sources start from the same levels in all of them, whatever the point and the phases. The start-level deck is cached like any deck, and the file is part of the cache key of every deck that includes it. A log whose table is missing, cut short or garbled, or lacks a row for a net of the netlist, is an error. A plain `op` cannot give these levels because it ignores `.ic` (122 of 241 held nets came out more than 10 % of VDD off their level, in the probe of issue 20). The read decks also solve with KLU and save only the vectors that their measures read: the ten nets of each port named in `deck::SAVED` and the held nets.

Against the decks before this change, the table decks of both scenarios at tt_025C_1v80 (9 points) and ff_n40C_1v95 (13 points), their check decks and the check decks of ss_100C_1v60 and ss_150C_1v60 printed every crossing within 0.1 ps and every level within 0.04 mV, with one exception (reports/decks_compared.md). At tt_025C_1v80 no value moved at all. The exception is the check deck of ss_100C_1v60, scenario A, where the highest dout level in the read of '0' went from 31.59 to 32.50 mV, against the 160 mV of `reads_zero`. The old deck with KLU alone and the old deck with the start levels alone each printed 32.4956 mV, so the old deck's own solution is the one that stands apart, and the check decks keep the new form at every corner.

Right after the operating point, before the first clock edge, every deck measures each node it held. A node that is not within 10 % of VDD of its level is an error of the deck, never a result. The deck prints `axle end` as its last line, so a log that was cut short is an error too.

The clock is a straight ramp whose 10-90 % time is the table's transition, with the high, low and tail times of each corner from `decks/read.toml`. Each point runs at most 20 ps per time step. With long high times this step met ngspice's breakpoint handling badly: the middle point at ss_100C_1v60 and at ss_150C_1v60 with 28 and 40 ns high, and the three points with 40 ps clock transition at ss_150C_1v60 with 56 ns high, stopped with "timestep too small" (a step of 2.5e-23 s) at the start of the measured falling edge, at the same time whatever the corner and scenario. The same middle-point deck with the clock as a piecewise-linear source stopped the same way, and with 19.9 ps as the largest step it ran through and read; so did the three points at ss_150C_1v60, each run alone. With the start levels and KLU all of these configurations stop again at the same times (72.12 and 96.12 ns at ss_100C_1v60 with 28 and 40 ns high, both scenarios; 128.25 ns for the three points at ss_150C_1v60 at 20 ps, both scenarios), and ngspice names the branch of the `prev1` decoder source. The stop is a deck error, not a verdict. A corner may therefore set a smaller largest step of its own in `decks/read.toml` (`step_ps`, never above 20 ps), and ss_150C_1v60 runs at 19.9 ps; the other corners keep 20 ps, on which their tables were measured.

## Shared model cards

The kit wraps every transistor in a subcircuit that holds the model cards of all its bins, so ngspice expands every bin's card for every instance. Decks therefore bind each transistor to a shared top-level card per key (the kit's device, l, w and nf) and corner. The cards are written at run time to `build/models/<corner>_<set>.sp`, where `<set>` names the set of keys, and the netlists that AXLE writes in the kit's form get a bound copy beside them (`replica_A.cards.sp`, `pins.cards.sp`), which serves every corner.

A card is the kit's own bin for the key, with its expressions kept. The subcircuit's parameters become top-level parameters named after the card (`xc_nfet_01v8_l150w420n1_nrd`), and every M line carries what the subcircuit sets outside the card: `nrd`, `nrs`, `sa`, `sb`, `sd`, `nf` and, for `nfet_01v8` and `pfet_01v8`, `delvto` with the corner's threshold shift. A card that would need the instance's diffusion areas is refused. `special_nfet_01v8` comes from its per-corner file through the corner's section. The bin is picked as ngspice 45 picks it: both limits inclusive within 1 nm, and of two bins that share the boundary the one defined later in the file. With the usual reading (lower limit inclusive, upper exclusive) six of the 21 keys of the replicas took the neighbouring bin, and the check below failed them by up to 48 % in off current. Keys with more than one finger are refused, because their bin depends on ngspice's `wnflag`.

Before any deck runs at a corner, one check deck per corner sets every key beside the kit's own form: on current (gate and drain at the far rail), off current at VDD with gmin at 1e-15, and gate charge over a full swing (gate ramped over 1 ns, the rest at the rail). Each pair must agree to 1e-6 of the kit's value. Each device takes the diffusion of the key's first device in the netlists. A deck whose netlist holds a card that the check has not covered, or a transistor still in the kit's form, is an error. The largest difference was 0 at tt_025C_1v80 and ff_n40C_1v95, 1.3e-16 at ss_100C_1v60, 1.5e-14 at ss_n40C_1v40 and 3.0e-8 at ss_150C_1v60 (the off current of `nfet_01v8` at W = 0.55 um). Three planted cards fail it at tt: a threshold 150 mV low (`delvto` less 0.15 V), the L = 0.08 um latch device on the card of L = 0.15 um, and `nrd` dropped from an `nfet_01v8` (on current 0.42 % high). The planted cards are patched copies made by `cards::tests::planted_cards_fail_the_check`. In CI's run of commit d0e7457 (fa5fee1746b5) every table value of tt_025C_1v80 and ff_n40C_1v95 at the kit's points came out as in the kit's form, to the last printed digit.

ngspice evaluates the devices of one model together, so the bound netlist lists the transistors grouped by card. In the netlist's order an ff_n40C_1v95 point's transient took 59.4 s against 49.4 s grouped, and 50.7 s in the kit's form. The front end of a replica deck went from 35.5 s to 7.6 s (ss_100C_1v60, one core), and `reset` from 15.4 s to 0.15 s a point, with every printed value of the point unchanged. The transient itself is not faster, and at ff_n40C_1v95 the operating point took about 20 s a point (source stepping, 2,562 iterations) until the decks took their start levels (Decks). An earlier `.nodeset` from a settle deck with a plain `op` brought an explicit `op` down to 90 iterations but not the transient's own operating point, because a plain `op` ignores `.ic` and so solves a circuit without the stored states.

## Clock-transition index

The kit's clock-transition index (1.25, 5 and 40 ps) is far faster than a clock tree's edges. Every library therefore adds index points up to the largest clock transition that the hd library's flops tabulate at the corner: every index of a flop's clock pin and the clock's index of every arc related to it (1.5 ns at ff_n40C_1v95, 5 ns at ss_100C_1v60). At ss_150C_1v60, where the kit ships no hd library, the one of the same process and supply at the nearest temperature stands in (ss_100C_1v60). The largest clock transition is added, and where it is more than 40 times the kit's largest, the geometric mean of the two before it (0.447 ns at the ss corners). The kit's points are kept.

Between the added points the interpolation is checked on the replica: at the middle of each added interval, at the middle load, both scenarios are simulated, and the judged value of every arc of both ports must lie within the larger of 5 % and 2 ps of the table's bilinear interpolation, the arc limit of the specification. In the last added interval the point lies in the middle of the last load interval instead, because it is also the unseen point where the full column is run (Full column). A corner that misses is left out of the library and listed with its error.

tt_025C_1v80 keeps the kit's grid while it is left out on the kit median: its tables serve only the comparison with the kit's shipped tables, and its added points would cost CI about 3.5 minutes (pending list).

## Measurements

| figure | definition |
|---|---|
| `cell_rise` of the read arc | 50 % of the falling clock to 50 % of dout rising, first crossing after the edge, before the next rising edge |
| `rise_transition` | dout 10 % to 90 % in the same window |
| `cell_fall` of the return to zero | 50 % of the rising clock to 50 % of dout falling, after that edge |
| `fall_transition` | dout 90 % to 10 % in the same window |
| functional levels | dout at the falling edge of the read of '0' and its highest level in that read, its highest level in the second half of the next high time, in the read of '1' and in the last tenth of the tail; the latch nodes at both falling edges; the sense amplifier inputs before the read of '0' |
| stage delays | 50 % of the falling clock to 50 % of `clk_buf`, `wl_en`, the wordline, `rbl_bl` and `s_en` |
| read margin | the split between the victim's sense amplifier inputs when `s_en` crosses 50 % |

A measure with no edge in its window, a missing value and any ngspice error are errors that name the deck and the point.

## Functional check

Before the tables, one deck per corner and scenario runs the middle point of the table. Its verdict comes from levels, which every deck that runs to its end prints, and never from a missing edge. Per port:

| criterion | passes when |
|---|---|
| `reads_zero` | dout stays below 10 % of VDD through the read of '0' |
| `reads_one` | dout rises above 90 % of VDD in the read of '1' |
| `returns_to_zero` | dout is below 10 % of VDD at the falling edge after the return to zero of the '1', all through the second half of the high time before the read of '1', and in the last tenth of the tail |
| `latch_restored` | both latch nodes of the sense amplifier are above half VDD at each falling edge, so the precharge has reset the latch before `s_en` rises |

The macro fails at a corner only on positive evidence: the deck ran and exited with status 0, its log is complete, every held state started as set, every level was printed, and a criterion failed. The check then reports the criteria with the levels it saw, and the corner gets no tables. Anything else is an error that stops the run and names the deck: a non-zero exit of ngspice, a log cut short, a missing or garbled level, a missing model section, a garbled cache entry, a log that vanished from its run folder, or a crossing missing from a read whose levels pass. In the check deck only the crossings may be absent, and only with ngspice's own message of a measure that found no crossing.

A corner that does not read must stand in `signoff/pending` as `axle:corner:NAME` with the names of exactly the criteria it fails, and a row that names criteria must see them fail; a run that differs stops with an error. At the lowest corner the check fails `reads_zero`, `returns_to_zero` and `latch_restored` on both ports and in both scenarios: after the read of '1' the mux output on the side of the '0' rises only to 0.72 V, below the |Vtp| of the isolation device, so the latch keeps its '1' and dout stays at 1.40 V. At ss_100C_1v60 and ss_150C_1v60 with 14 ns high, scenario A failed too, while scenario B read. At ss_100C_1v60 port 1 latched '1' in the read of '0'. A diagnostic run of that check deck with added measures found its inputs at 0.76 V and 0.99 V when `s_en` rose, the right way round by 0.23 V, and the '0' cell keeping its state (its q rose to 0.24 V at most): both inputs lay low, the higher one at the level the previous read of '1' left.

A corner that fails is checked again with its high time four times as long and the rest of its phases as they were (design review finding 20). The first failed deck of the corner runs again; if it fails again the corner is "never restored" and the other failed decks are not run again; if it reads, the next failed deck runs, and when all read the corner is "restored only with N ns high". In run ca3d0de1259a (`axle check --config signoff/sram1k.toml` at the phases before this change, reports/check_sram1k_ca3d0de1259a.md) ss_n40C_1v60 and ss_n40C_1v40 were never restored at 56 ns, and ss_100C_1v60 and ss_150C_1v60 were restored only with 56 ns high: their failure at 14 ns came from a high time too short for the precharge to reset the sense amplifier in scenario A, where both ports read one row. Checks at other high times, each a separate run of the middle point: ss_100C_1v60 read at 20 ns, and ss_150C_1v60 failed at 20 ns; at 28 and 40 ns both corners' decks stopped with ngspice's "timestep too small" at the measured falling edge, which is a deck error and no verdict. `decks/read.toml` therefore holds 20 ns high at ss_100C_1v60 and 56 ns at ss_150C_1v60, the shortest high times seen to read; the margin below them is not resolved, and the searched minimum pulse width replaces them once it exists (issue 4).

`axle check` runs the check alone at every corner of a configuration (`--config`, `--corner`) and writes `reports/check_NAME.md`; it does not compare with the pending list.

A table point is held to the same criteria and start states, and a point that fails one is an error.

## Read margin

The read of a value after its opposite depends on how far the precharge restores the side of the mux output that the previous read pulled low (architecture, Operating limits). Its margin is measured on a bench of the mechanism itself, cut from the replica of scenario A, under the kit's mismatch.

### Bench

For each port the cut starts at the victim's sense amplifier inputs (`sa_bl`, `sa_br`) and grows along device channels, so it takes the sense amplifier with its isolation devices and latch, the mux pair, the victim column's bitlines with their precharge, write driver and cells, and the devices whose gates it reaches (the output inverter). It stops at the supplies, at the bitlines of the other port and of every other column (the mux partner's among them), and at the storage nodes of cells that are not read. The two read cells (rows 62 and 64) stay whole, and a cell that is not read keeps only the devices on its bitlines. Every other net of a kept device or capacitor is driven by a piecewise-linear copy of its waveform in the replica's check deck at the corner's phases: the controls (`s_en`, `p_en_bar`, the wordlines), the other port's bitlines, the partner column's bitlines and the nets coupled only by capacitance. The check deck of scenario A at a margin corner therefore saves the nets of both ports' benches and prints their waveforms into its log. Their time points are shared within 1 mV, because ngspice places a breakpoint at every corner of every source (in a probe at ff_n40C_1v95, separate points for each net took 4,931 time points against 2,635 shared). At every corner each bench holds 56 devices; at ff_n40C_1v95 port 0 has 273 capacitors and 84 driven nets, port 1 260 and 82.

The offset source sits in series with the sense amplifier's `sa_bl` input, between the mux output and the isolation device, so the restore through that device carries the offset too. A positive offset raises the latch side that makes a '1', so it pushes the read of '0' after '1' towards failure, and a negative one the read of '1' after '0'.

### Search

The bench runs the replica's sequence: the operating point inside a finished read of '1', the clock's high time, the read of '0', the high time and the read of '1'. The read of '0' after '1' passes when dout stays below 10 % of VDD through the low phase of that read, which holds the return to zero of the '1' before `s_en` rises as well, and its transient stops at the next rising edge. The read of '1' after '0' passes when the read of '0' passes and dout rises above 90 % of VDD in the next low phase. Each search tries no offset, then 2048 mV, then halves the interval eleven times to 1 mV, in steps of whole millivolts. A sample that fails with no offset, or still passes at 2048 mV, is a failing sample. The deck runs the bisection in ngspice's control language, prints every trial's offset and levels, and AXLE replays the search from the levels: a trial at another offset than the replay asks for is an error.

Every trial sets the sample's seed and resets the circuit. Without `reset` a trial depended on the trials run before it: at ss_100C_1v60 with 20 ns high and no mismatch, port 0's read of '1' after 13 earlier trials left dout at 19 mV, while the same trial alone read. `reset` draws every device's mismatch again, so the seed is set before it: the first trial of a seed and two trials after `setseed` and `reset` gave the same bitline level to the last printed digit (0.272243 V at ss_100C_1v60).

Mismatch is the kit's own: the decks take the corner's `_mm` section of the combined model library, whose device subcircuits carry an `AGAUSS` term per instance (two equal devices in subthreshold drew 3.04 and 0.80 uA with it). The seeds are 1 to N at every corner. A draw depends on the deck's netlist, so a sample of CI's deck with one bench and the same seed in a release deck with both are different draws.

### Bench against the replica

Without mismatch (the corner's plain section, `axle margin --margin-nominal`) the benches at ss_100C_1v60 fail where the replica's check fails. With 18 ns high port 1's read of '0' after '1' fails with no offset, as the replica's check deck does at the same phases (port 1 latches '1' in the read of '0'), and port 0 reads with margins of 390 mV ('0' after '1') and 14 mV ('1' after '0'). With 20 ns high the replica reads and so does every bench: 397 and 14 mV on port 0, 15 and 176 mV on port 1 (reports/margin_ss_100C_1v60_nominal_18ns.md and _20ns.md, runs b47890f61f82 and 7734e2495869). The boundary of port 1 therefore lies between 18 and 20 ns on both, one step of the two high times simulated; a finer search on the bench is not built.

### Rule

For each port and read the margins of all samples must have no failing sample, a mean of at least 4.47 times the upper 95 % confidence bound of their sigma, and a least sample no further than 3.3 bounds below the mean. The bound is the sample sigma times the chi-square factor (1.09 at 200 samples, 1.20 at 50, from the Wilson-Hilferty approximation). Margins that spread by less than the search's 1 mV fail too, because then the samples carry no mismatch. A corner that misses gets no library and its row in `signoff/pending` gives the margins; its tables are not run.

CI runs 50 samples of port 1's read of '0' after '1' at ff_n40C_1v95, the read that fails first at ss_100C_1v60; a release runs 200 samples of both ports and both reads. The benches hold the victim column only, so the read through the mux partner column is not simulated yet (pending list).

### Second calculation

A DC Monte Carlo at the same seeds holds one diode-connected copy of each latch NMOS and of the mux device (`nfet_01v8`, 0.65/0.15 and 2.88/0.15 um) at 100 nA times W/L. The sigma of the latch pair's gate-voltage difference and that of the mux device's are combined as independent terms, and each margin's sigma must lie within 30 % of the result. At ff_n40C_1v95 over the release's 200 seeds the pair gave 42.6 mV and the mux device 8.5 mV, 43.4 mV combined (in a probe of 50 seeds BSIM's own `vth` at the same bias gave 46.2 and 8.6 mV). Port 0's read of '0' after '1' agrees (1.16 times). Port 1's misses at 1.43 times, and both reads of '1' after '0' lie at 0.30 and 0.28 times (release run 31675510be2b): their margin is not set by these thresholds at this bias, so the comparison does not hold a factor of 2 there, and the miss stands in the pending list.

### Results

| corner | samples | port | read | mean (mV) | sigma (mV) | mean in bounds of sigma | least (mV) | rule |
|---|---|---|---|---|---|---|---|---|
| ff_n40C_1v95 | 200 | 0 | '0' after '1' | 866.3 | 50.5 | 15.7 | 748 | passes |
| ff_n40C_1v95 | 200 | 0 | '1' after '0' | 301.2 | 12.9 | 21.5 | 263 | passes |
| ff_n40C_1v95 | 200 | 1 | '0' after '1' | 681.4 | 62.2 | 10.1 | 517 | passes |
| ff_n40C_1v95 | 200 | 1 | '1' after '0' | 305.3 | 12.2 | 22.9 | 272 | passes |
| ff_n40C_1v95 (CI) | 50 | 1 | '0' after '1' | 689.6 | 54.7 | 10.5 | 579 | passes |

The rows of 200 samples are the release run 31675510be2b (reports/margin_ff_n40C_1v95.md), and the row of 50 the clean-clone CI run of 03e13a6 (run af1926a6a229). No sample failed. At ss_100C_1v60 only the benches without mismatch ran (Bench against the replica): with 14 and 15 mV on two paths at 20 ns high, against sigmas of 12 to 65 mV at ff_n40C_1v95, the corner cannot be expected to pass. ss_150C_1v60 and tt_025C_1v80 have not run.

### Minimum pulse width

A library that passes the rule carries `min_pulse_width` on `clk0` and `clk1` with the clock phases at which its tables and its margin were run (`rise_constraint` the high time, `fall_constraint` the low time), because the read holds only from the characterised high time on. The search for shorter phases is a release step that is not built yet.

## Judged values

For each point and port the read arc and its transition take the later of scenarios A and B, and the return to zero and its transition the earlier. The return to zero is the hold margin of a flop that captures dout at the rising edge, so the earlier value is the safe one; a single table serves both checks in OpenSTA. The return to zero is taken at the characterisation low time only, and the least over every permitted low time waits for the minimum pulse width (pending list).

The read arc keeps the kit's form (`falling_edge`, `non_unate`, `related_pin` the port's clock) with `cell_rise` and `rise_transition`. In a cycle in which the port is selected for a read, dout returns to zero: it is low while the clock is high and falls after the rising edge once `s_en` drops, so the return to zero is a second arc on the same pin with `timing_type : rising_edge` and `cell_fall` and `fall_transition`. Outside such a cycle dout does not return to zero. Chip select gates the precharge and `s_en`, so in a deselected cycle nothing resets and both ports hold the last word read through the high and the low time. In a write cycle `s_en` stays off and the sense amplifier's inputs follow the bitlines that the write driver pulls, so dout0 shows the written data by the end of the low time. The Verilog model gives 0 in both (pending list, `axle:macro_view`).

## Gates

At the corner where the kit ships its Liberty (tt, 1.8 V, 25 C) the tables are compared with the shipped ones, pooled as `signoff` pools delays and slews and per table; a corner that misses is written to `build/left_out/` instead of `build/lib/` and stands on the pending list with its measured error.

The kit ships no Liberty at the other corners, so no accuracy gate against the kit runs there: the tables are set against the full column at the unseen point (Full column) and against the whole macro where its run is committed (Whole macro, below), and the interpolation between added clock transitions is checked on the replica (Clock-transition index). The library of ff_n40C_1v95 (which CI writes and `signoff` reads and judges) is committed under `lib/`. The libraries of ss_100C_1v60 and ss_150C_1v60 were removed from `lib/`, because the replica reads there only from 20 and 42 ns high and their margin has not passed the rule (Read margin). ss_150C_1v60 lies outside the -40 to 125 C range of the device models: its run report and the check report say that it is extrapolated. Between the added clock transitions the largest error was 24 ps against a limit of 107 ps at ff_n40C_1v95 (port 1's cell_fall at 0.77 ns, run 31675510be2b), and 70 ps at ss_100C_1v60 and 63 ps at ss_150C_1v60 in run e38df2ff7934, on netlists without the wiring of the whole macro, which those corners have not run since (reports/run_*.md).

Read delays at the middle point of the functional check, ns after the falling clock edge (run 7dc7c2816ce8, `axle check --config signoff/sram1k.toml` with every corner but ss_150C_1v60, reports/check_sram1k_tt_025C_1v80_ss_100C_1v60_ss_n40C_1v60_ss_n40C_1v40_ff_n40C_1v95.md): ff_n40C_1v95 3.58 to 3.71, tt_025C_1v80 4.57 to 5.29, ss_100C_1v60 7.48 to 8.76; ss_n40C_1v60 and ss_n40C_1v40 do not read. At ss_150C_1v60 the start-level deck of scenario B stopped at its operating point on the wired netlists (pending list); before the wiring its check read in 7.07 to 8.42 ns (run 981493f2da35, reports/check_sram1k.md).

### Whole macro

The whole macro is the reference that shares nothing with the assembly: Magic's extraction of the flattened layout (Wiring of the whole macro), 127,368 transistors and 372,912 capacitors, bound to the shared model cards and run in ngspice at ff_n40C_1v95 (`axle whole read`, about 83 minutes of one core a scenario, both side by side; reports/whole_ff_n40C_1v95.md). The clocks are ramps of 5 ps at the pins with the library's phases, and the sequence is the replica's: a read of the ones, a read of address 0 and the measured read of the ones with the rising edge that ends it, in scenarios A and B. The words read hold all ones and the words beside them 55555555, so that column 30's neighbours store what the replica stores in them; every other word holds zeros. Every dout bit carries one of four loads (1.7225, 6.89, 17.2 and 27.56 fF, eight bits each). With zeros beside the words of ones instead (run 00abfe0faa74, `tests/cases/whole/read_ff_n40C_1v95_zeros_beside.txt`), so that both of column 30's neighbours discharge a line beside the victim, no figure of a bit moved by more than 6.4 ps and the judged figures by no more than 5.8 ps (port 1's return to zero, later with zeros beside).

The rise transition of dout holds a slow start before `s_en`: the sense amplifier is transparent while `s_en` is low, so in run ae4d741eafcd `dout0[15]` creeps up as BR discharges and reaches 10 % of VDD at 3.044 ns (A) and 2.737 ns (B) after the falling edge, before `s_en` rises at 3.483 and 3.497 ns, and 90 % at 3.826 and 3.812 ns. BR of column 30 falls earlier in B (2.029 against 2.317 ns), so every bit's rise transition is about 0.3 ns longer in B on both ports, while the reads differ by less than 25 ps. These times were read from the run's waveform files and agree with its measured 50 % crossings to 0.1 ps.

The whole macro's pin deck (`axle whole pins`, run da991b1953ba) holds both clocks low in the held state of scenario A, and each pin in turn takes a full-swing edge of 100 ps in its own 1 ns slot while every other pin stays still, the clocks last; the charge that the pin's own source delivers over its slot, divided by the swing, is its capacitance (`tests/cases/whole/pins_ff_n40C_1v95.txt`).

The main job sets the written tables at that clock transition against the whole macro's figures as the library is used: at each port and load the latest read and the largest transitions of the eight bits and two scenarios there, and the earliest return to zero, within the larger of 5 % and 2 ps. It sets the pin deck against the whole macro's own pin deck on eight pins (both end bits of both address buses, `din0[15]`, `csb0` and both clocks; `axle whole pins`) within 5 %. A corner that misses is left out and listed with its worst row; a corner that would get a library with no figures of the whole macro under `tests/cases/whole/` fails the run, so only ff_n40C_1v95 can get a library today. The figures come from runs ae4d741eafcd (read) and da991b1953ba (pins), and the library of `lib/` met them within 0.86 of the limit (port 1's fall_transition at 1.72 fF, 0.2283 against 0.2385 ns) and its pins within 1.9 % (reports/reference_ff_n40C_1v95.md).

## Input pin capacitance

The pin netlist holds the blocks that load the input pins (the address, data and mask flops and both control logic blocks) with their extracted capacitors and the top cell's wiring from the flat extraction, and leaves the bank out; the replica bitline input of the control logic is held at its precharged level. With both clocks low, each pin rises from 0 to VDD in turn (100 ps ramp, one pin every 1 ns; with 2 ns every charge at tt_025C_1v80 came within 0.14 %) while every other pin stays put, and the charge drawn from the pin's own source over its window, divided by the swing, is its capacitance. A bus takes its largest bit. Each window opens 100 ps before its ramp, because ngspice's `integ` comes out about 1 % short when a window starts on a breakpoint. The pin deck solves with KLU and saves only the currents of the pin sources; every charge came within 9 ppm of the deck without them (reports/decks_compared.md). It takes no start levels, because it solves a single operating point, which a start-level deck would only move.

Two hand calculations hold the method at one point each at tt, to 30 % of the simulated value:

| figure | hand | simulated |
|---|---|---|
| capacitance of `addr0[3]` (its wire in the flat extraction's totals, 7.03 fF, plus W·L·Cox + 2·W·Cov of the flop's input gates, from the model cards of their bins) | 12.75 fF | 11.79 fF |
| 10-90 % rise of the sense amplifier's output inverter at 1.72 fF and the heaviest dout wire of the flat extraction (9.29 fF), 0.8·VDD·C / I from a DC sweep of its pfet (168.4 uA mean) | 103.5 ps | 116.9 ps |

The read arc's rise transition at the same load and the kit's fastest clock is 0.82 ns in scenario A and 1.29 ns in B at tt_025C_1v80 (run af1926a6a229), because dout follows the bitline through the sense amplifier until `s_en` fires, not the inverter's own edge.

## Rules for parts not built yet

These rules hold for parts that later issues build, and each part stands in `signoff/pending` until then.

- Minimum pulse widths and period. `min_pulse_width` (high and low) and `minimum_period` are written per clock and corner. Each is the least value at which the read margin rule holds and a write with back-to-back opposite data still gives the right data, and both paths are searched, because decoding and precharge need the high time and the read and the write need the low time. Until the search exists, a library carries its characterisation phases (Read margin).
- Setup sigma. OpenSTA reads the constraint sigma and does not apply it. The stand-in is an additive margin of 3 sigma per pin and table point in the setup values that OpenSTA reads, in POCV mode and without it. A factor on the setup value is not used: on a negative setup it loosens the check.
- Sigma per dout bit. A dout bit reads any of 256 cells. Variation of the cell is kept apart from the variation that a bit's words share, and the written sigma and late derate come from the slowest of the 256 cells, checked against a sampled maximum.
- Monte Carlo in CI. CI runs 10 replica samples of the worse scenario; a release runs 50 samples of both scenarios with decks that go on through the return to zero, so that the return to zero gets its own sigma.
- Return to zero. The return to zero is a hold margin, so its table is the least over the scenarios and over every permitted low time, and the reference benches simulate that same case.
