# Model files written for scale's tests

Each folder holds one `leakage_model.json` in the form char writes and src/model/model_file.h
reads, made by `python3 tests/cases/model/make_models.py` from the repository's root.
None is fitted to an ngspice run: the parameters are chosen by hand so that every state, holder level and
component of the one cell (sky130_fd_sc_hd__ebufn_2, inputs A and TE_B) differs, and the measured totals
are the laws at 25, 85 and 125 C less a chosen residual. The first key of each file, `note`, says so.

- ebufn_2: the good model. State !A&TE_B's larger holder level flips between 60 C (output held at 0 V)
  and 85 C (held at vdd).
- fed: the good model with char's fed-junction note on the channel laws of !A&!TE_B (channel_0) and of
  A&TE_B held at vdd (channel_2), for the report's components against a reference char.
- one_failed, all_failed: a second cell (ebufn_1) whose fit failed, beside ebufn_2 and alone.
- netlist_changed: the netlist's SHA-256 is not the file's. garbled: cut in half. wrong_type: vdd is text.
- no_capacitance: pin Z has no written capacitance. capacitance_short: Z's written capacitance has two
  points for three temperatures.
- Z's rise and fall are taken from different disabled states, as char writes them, so its written
  capacitance lies below the mean of its rise and fall.
- sky130_fd_sc_hd__ebufn_2.spice: the netlist the models name, for its SHA-256; never simulated.
- check_ebufn_2.json: a `sileak check --json` file for the plots: the model's values x 1.02 at 60 and
  150 C.
