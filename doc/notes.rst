.. ------------------------------------------------------------------------------
.. notes.rst    design notes and failures, block by block
.. ------------------------------------------------------------------------------

Design notes
============

Each block keeps its own notes, with every design failure met so far, its
cause and its fix or the item left open.

.. toctree::
   :maxdepth: 1

   notes/ring
   notes/layout
   notes/regulator
   notes/clock
   notes/logic
   notes/model
   notes/loop
   notes/noise
   notes/crossings
