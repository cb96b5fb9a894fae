#!/usr/bin/env bash
# ngspice under GNU time: its peak resident set in KB goes to peak_kb.txt in the run folder.
exec /usr/bin/time -f %M -o peak_kb.txt ngspice "$@"
