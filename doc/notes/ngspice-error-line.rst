ngspice errors on a progress line
=================================

ngspice can print ``Error:`` on the same line as its "Reference value" progress output, so a
check for a line that starts with ``Error`` missed it and the run was taken as good.
``model/params.py`` and ``benches/variants.py`` now refuse a log that contains ``Error``
anywhere.
