# Inputs of the report generators' refusal tests

Written for tests/cli/report_inputs.sh, which runs each of scripts/report_*.py on them.

- garbled.json: a JSON file cut off in its first line.
- wrong_shape.json: a JSON object with every key the generators look for, each of a type they cannot
  read (numbers where objects and lists belong), except "sileak", which names one clean commit so that
  the generators read on past it.
