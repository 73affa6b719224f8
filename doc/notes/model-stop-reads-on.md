# Model: the case file read on after stop

## What was seen

Every model run ended its log with two `%Fatal` lines after `$finish`, "case file ... ends without stop" and
"delay of stop is missing", although the case file ended with `stop` and the run exited with status 0. The
bring-up link treats any `%Fatal` in the log as a failed run, and with the case file on a pipe the model would
instead have waited for a command after `stop` for as long as the pipe stayed open.

## Cause

In Verilator, `$finish` only takes effect once the calling process suspends. The case-file process went on to the
next `$fscanf`, met the end of the file and raised `$fatal` twice before the run ended.

## Fix

After `stop` has written the final registers, the case-file process now waits forever (`wait (1'b0)`), so it
suspends and `$finish` ends the run. The traces are unchanged byte for byte (five logic bench cases and the preset
case at tt compared against the previous binary), and the logs no longer carry the two lines.
