# Bring-up: a reply without its newline hung the link test

## What failed

The test that feeds the bring-up program a garbled reply from a stand-in model hung for ten minutes on one case,
a reply line without its newline, while the other garbled replies failed cleanly within a second.

## Cause

The stand-in wrote the partial line and closed its reply file, but kept running. The model, real or stand-in,
inherits the pipe's descriptor as well as opening it by its /dev/fd name, so closing the file left the pipe open.
The program's read waited for the rest of the line, and the stand-in waited for the next command.

## Fix

The stand-in now ends after the partial line, which is the case the link must handle: a model that dies in the
middle of a reply. The program then reads the end of the file, reports the garbled reply and exits with status 2.
Note that a model that stays alive and stops answering is not detected, because the link puts no wall-time limit
on a read. The real model writes every reply in one `$fwrite` and flushes
it, so it cannot stop in the middle of a line.
