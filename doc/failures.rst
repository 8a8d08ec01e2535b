Design failures
===============

Each failure met while designing biesd2, with its cause and the fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
