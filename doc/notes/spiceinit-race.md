# The run folder's .spiceinit, written while runs start beside it

## What was seen

CI's run of commit 3142826 failed after 5963 s. `yamtick` gave SIGNOFF FAIL: its spec check
failed, and its fault check reported that `startup_current` fails without the fault
`bias_startup_missing` too, so in the spec check that row had failed or had no figure. Only the
last part of CI's output was kept, and it holds neither the spec check's lines nor the run folders,
so the corner and the bench's own message are not known. The `.ci/run` of 6da51af here, whose
benches are the same, gave `startup_current` 0.066, 0.082 and 0.038 % at tt, ss and ff.

## Cause

The cause below was found by reading the benches and shown with a test; the failing run was not
repeated.

`yt_setup` wrote the run folder's `.spiceinit` with `cat >`, which empties the file and then
writes it. The model bench runs the start-up bench (`benches/startup.sh`) in its own folder, and
that bench's `yt_setup` rewrote the model bench's `.spiceinit` just after the model bench had
started its supply ring points, its DAC response runs and its counter timing beside it (6da51af).
Those start ngspice, or copy `.spiceinit` into a subfolder, within about a tenth of a second of the
rewrite. An ngspice run that reads the file empty has no `wr_vecnames`, so its waves carry no
names: `edges` then stops ("first line holds numbers, not column names"), the ring point fails, and the model bench exits with 1
at that corner, which takes every model row of the corner with it, `startup_current` among them.
A copy made empty gives the counter timing runs the same fault.

`make bench-tests` shows the window: with the old `cat >`, 26 of 2000 reads of a `.spiceinit`
that another process rewrote 200 times found it empty or cut off.

## Fix

`yt_spiceinit` (benches/lib.sh) leaves a `.spiceinit` that already holds the settings as it is,
and otherwise writes the settings under another name and renames it into place, so that a reader
finds the old file or the new one, whole. The bench tests `spiceinit_kept` and `spiceinit_whole`
check both; with the old write both fail.
