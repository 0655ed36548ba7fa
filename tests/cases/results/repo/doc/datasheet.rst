Test case datasheet
===================

Results
-------

.. begin generated results (doc/results.py)

This block is written by ``make results`` from the next whole CI run.

.. end generated results

Figures
-------

.. begin generated figures (doc/results.py)

This block is written by ``make results`` from the next whole CI run.

.. end generated figures

Area
----

.. begin generated area (doc/results.py)

This block is written by ``make results`` from the next whole CI run.

.. end generated area

Not yet met
-----------

.. begin generated open (doc/results.py)

This block is written by ``make results`` from the next whole CI run.

.. end generated open

The end.
