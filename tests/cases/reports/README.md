# Inputs of the report generators' tests

Written for tests/cli/report_inputs.sh, which runs each of scripts/report_*.py on them, and for
tests/cli/report_hot6_spread.sh.

- garbled.json: a JSON file cut off in its first line.
- wrong_shape.json: a JSON object with every key the generators look for, each of a type they cannot
  read (numbers where objects and lists belong), except "sileak", which names one clean commit so that
  the generators read on past it.
- hot6: a plain and an extracted char_results.json of ebufn_2 at 25 C, and a flow_times.txt, as the flow
  leaves them for scripts/report_hot6.py. Each pin lists its side states. In plain the larger state of
  TE_B and of Z is the second one; in extracted TE_B's is the second and Z's the first. The values are
  chosen, not simulated, and the file's `note` says so; "sileak" names the same clean commit as above.
