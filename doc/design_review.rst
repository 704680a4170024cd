Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and
worked from the requirements and the plan alone. It was reviewed again after the first circuits
landed. Each finding below names the run that covers it. A status of *open* means that the run
exists and still misses, or that the part comes later, and the item is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run, status
