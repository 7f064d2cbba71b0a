# Sine bench: run time file left empty

## 1. Run

The first sign-off run of the sine bench at tt wrote no SFDR. The post step stopped with "could not convert string to float", because the file that should have held the deck's start time was empty. Every figure in this note is from the schematic, simulated in ngspice.

## 2. Cause

The deck wrote its start time with `shell date ... > started.txt`. ngspice takes the `>` as the redirection of its own command's output, so the shell's output never reached the file. A second attempt with `rusage totaltime` also left the file empty, because ngspice has no such keyword and prints nothing for it.

## 3. Fix

The deck ends with `rusage everything > rusage.txt`, whose first line is the total elapsed time of the ngspice run, and crosh/spectrum.py prints it as run_time_s. A missing or unreadable time line fails the post step, and tests/test_spectrum.py covers both cases. The same bench then printed run_time_s = 97 at tt.
