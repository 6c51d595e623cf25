Design review
=============

The plan was reviewed before any design work by readers who had only the
specification and the plan. Each finding below was worked through a concrete
case. The table gives the fix and the test or run that now covers it. A
second reading of the plan added findings C1 to C4, which were checked by the
shortest simulation that shows each one.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
