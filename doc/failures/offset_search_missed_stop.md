# Offset search passing its stop

With the extracted amp_core, one of the 120 offset samples (ss_cold, sample 23) failed with
"ngspice stopped at 5e-06 s, not 9.88296e-07 s". The search had stopped on the rise of valid
at 978.3 ns and asked ngspice to stop again 10 ns later with `stop when time = ...`. ngspice
ran past that instant to the end of the run instead. The same deck, run again by hand, did
the same, so it is not a timing accident of the machine.

The search now gives ngspice two conditions for every stop, `time = t` and `time >= t`. The
first still lands on the instant as a rule, and when it is missed the second stops the run
within one time step (0.2 ns) after it. The search accepts a stop up to one time step late,
which is harmless because every strobe and input step is placed from the rise of valid and
not from the previous stop. The failing sample now reads 0.103 mV.
