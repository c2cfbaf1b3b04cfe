Design review table
===================

Each finding of the design review (F1-F10 from the review of the plan, F11-F16 from the review of the first
cut, F17-F21 from the review of the revised plan; F12 is the second review's case) with its failing case, its
severity, what the design does about it, and the test or run that covers it. Severity: *high* means a locked
row fails or a part can't work; *medium* means a margin that a corner, a crossing or mismatch eats, or a
check that can pass on a wrong result; *low* means a cost, a record or a document.

@RUNS@

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 30 35

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it, and its figure
@TABLE@

Crossings
---------

@CROSSINGS@

CI time
-------

@CITIME@

Deviations from the plan's budgets
----------------------------------

@DEVIATIONS@
