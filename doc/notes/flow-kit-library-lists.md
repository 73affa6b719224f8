# flow: the bench found two fast SIMPLE libraries

## What failed

The first flow bench picked each corner's Liberty files by name, one file a cell family (AO, INVBUF, OA, SEQ, SIMPLE) matching `asap7sc7p5t_<family>_RVT_<SS|FF>_nldm_*.lib*`. At the fast corner it stopped before OpenSTA ran, because the SIMPLE family matched two files.

## Cause

The kit in the flow ships `asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz` and `..._250407.lib.gz`, and the first of them holds the library named `..._250407` too. The platform's own fast list names the 211120 file. Its half adder (HAxp5) and XOR cells carry arcs that the slow SIMPLE file lacks, which is why the flow's two-corner sessions print STA-1111 for them. Each corner loaded alone, as the bench does, reads its own arcs.

## Fix

The bench no longer matches file names. It asks the flow's make for the platform's `WC_NLDM_LIB_FILES` and `BC_NLDM_LIB_FILES` (`print-` targets) and loads exactly those, and it fails unless each list names five files that exist. These are the same lists that `flow/config.mk` hands the flow as its slow and fast corners, taken from the platform rather than from our configuration, so a slip in the configuration's corner lists can't also change what is judged.
