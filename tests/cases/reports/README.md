# Inputs of the report generators' tests

Written for tests/cli/report_inputs.sh, which runs each of scripts/report_*.py on them, and for
tests/cli/report_hot6_spread.sh and tests/cli/report_map.sh.

- garbled.json: a JSON file cut off in its first line.
- wrong_shape.json: a JSON object with every key the generators look for, each of a type they cannot
  read (numbers where objects and lists belong), except "sileak", which names one clean commit so that
  the generators read on past it.
- hot6: a plain and an extracted char_results.json of ebufn_2 at 25 C, and a flow_times.txt, as the flow
  leaves them for scripts/report_hot6.py. Each pin lists its side states. In plain the larger state of
  TE_B and of Z is the second one; in extracted TE_B's is the second and Z's the first. The values are
  chosen, not simulated, and the file's `note` says so; "sileak" names the same clean commit as above.
- map: the inputs of scripts/report_map.py. plain/ and extracted/ each hold a char_results.json of
  nand2_1 and nor2_1 at 25 and 125 C and the 25 C library it lists, kit_like__tt_025C_1v80.lib stands in
  for the kit, and circuits/ holds c17 (six nand2_1) and mux2 (three nand2_1, one nor2_1) as Yosys'
  write_json wrote them from the Verilog beside them, with the plain library read by `read_liberty -lib`.
  The values are chosen, not simulated, and each char_results.json's `note` says so.

The states at 125 C lie in rising order of power for plain nand2_1 and extracted nor2_1, and in falling
order for the other two. At 25 C, sileak/kit per state (!A&!B, !A&B, A&!B, A&B) is:

| cell | plain | extracted |
|---|---|---|
| nand2_1 | 1, 2, 0.4, 0.001 | 0.999, 5, 10, 20 |
| nor2_1 | 0.000999, 1000, 999, 3 | 0.5, 0.5, 0.25, 0.125 |

The medians are therefore 0.7, 501, 7.5 and 0.375. The ratios 0.001, 1 and 1000 lie on bin edges, and
0.000999, 0.999 and 999 lie just below them.
