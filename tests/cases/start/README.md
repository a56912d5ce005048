# Start-level cases

`start_ff_n40C_1v95_A.sp` is the start-level deck of scenario A at ff_n40C_1v95 as `axle` renders it (the read deck's circuit at the middle of the table, with the stored states held by `.ic`), and `start_ff_n40C_1v95_A.log` is the log ngspice 45 wrote for it, taken from the simulation cache under the same key.
The deck includes the model cards and the bound replica netlist by the absolute paths of the run that made it; the tests read the log and the deck's `.ic` lines and never run the deck.

The log's initial transient solution holds every net of the replica and the eight branch currents of the deck's sources, and no device-internal node: ngspice 45 prints none in that table for these devices.
The tests in `src/deck.rs` read it unchanged, with a row removed, garbled, repeated or cut off, and with the table missing or doubled.
