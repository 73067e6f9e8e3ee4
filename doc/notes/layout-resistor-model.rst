Extracted high-sheet poly resistors
===================================

Magic extracts every 0.35 um wide high-sheet poly strip as ``sky130_fd_pr__res_high_po_0p35``, whatever model the schematic names, and LVS accepts it as the schematic's ``sky130_fd_pr__res_high_po``. In the kit's combined models, which signoff and ``design/gmid.py`` load, the 0.35 um model is only a wrapper that calls ``sky130_fd_pr__res_high_po`` with w = 0.35, so schematic and extraction simulate the same resistors. In the stage bench at ff_hot, 1.62 V and 85 C, the operating point gave vfr = 274.0 mV on the extraction against 274.2 mV on the schematic.

The older library under ``libs.tech/ngspice`` fits the 0.35 um model apart: at 1 V, tt and 27 C, a 110 um strip reads 122.2 kOhm there against 107.8 kOhm for the general model (13.3 % more). An extracted stage must therefore never be simulated with that library.
