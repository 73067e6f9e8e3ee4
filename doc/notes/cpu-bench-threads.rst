Thread count of the CPU bench
=============================

``benches/cpu.py`` copied each deck's folder and ran ngspice there, but the copies had no
``.spiceinit``, so ngspice ran with its own default thread setting instead of the sign-off's
one thread. With the file an offset transient alone read 32.1 s of CPU, against 43.5 s without
it, both with one other run on the machine. Its search for a deck also found the copies that the planted faults keep below
the run. Each copy now gets the sign-off's ``.spiceinit`` with ``num_threads=1``, and only the
run's own spec folder is searched.
