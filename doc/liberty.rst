Liberty reader and writer
=========================

eclink reads Liberty with its own reader, ``eclink.liberty.parse_file``, into a tree of groups, attributes and comments, and writes it back with ``write_file`` or ``write_text``. Every value is kept as its source text: a number such as ``1.50e-3`` stays ``1.50e-3`` until you ask for its value, and quotes, blanks, comments, line continuations and a left-out ``;`` at the end of a line are kept beside the items they belong to. A tree that you have not edited is written back byte for byte. Bytes that are not UTF-8 are carried through unchanged. Items that you add are written in a canonical layout, and the rest of the file keeps its own.

.. code-block:: python

   from eclink.liberty import parse_file, write_file

   library = parse_file("sky130_fd_sc_hd__tt_025C_1v80.lib")
   print(library.attr("nom_voltage"))      # "1.8000000000", as written
   write_file(library, "copy.lib")         # the same bytes as the source

Numbers and words
-----------------

Numbers are parsed where they are used. ``Attribute.numbers()`` and ``table_from_group`` turn the rows of a table into floats, and the header reader and ``eclink scale`` parse the attributes that they need.

An unquoted value that starts with a digit but is not a number, such as ``revision : 1.0.0 ;`` in the sg13g2 SRAM libraries, is an ordinary Liberty word. The reader keeps it as text, as OpenSTA does, and writes it back unchanged. A value that starts with a sign or a point must still be a number, so ``a : - ;`` is refused. ``Attribute.simple`` and the ``value`` setter take such a word too.

What is refused
---------------

A file that is not well-formed Liberty is refused with a ``LibertyError`` whose message starts with the file and the line, for example ``bad_values_word.lib:31: bad number '1.0.0' in 'values'``. The reader refuses:

- a number that does not parse in ``values``, ``index_1``, ``index_2`` or ``index_3``, at the line of the bad number;
- a group that is not closed, with a hint when a ``}`` is indented unlike the group that it closes, and a file that ends inside a statement;
- a ``}`` with no open group, a second top-level group, and an attribute outside any group;
- a string or a comment that is not closed;
- a stray token where a name, a value or a separator is expected, such as a ``*`` after a comment has been closed.

Nothing is repaired. OpenSTA is more lenient about numbers in tables: it reads ``"0.030, 1.0.0"`` in a ``values`` row with the warnings ``1.0.0 is not a float`` and ``row has 1 columns but axis has 2``, where eclink refuses the file.

Kit sweep
---------

``make kit-liberty`` runs ``scripts/kit_liberty.py``, which reads every Liberty file of the installed kits with eclink, writes it back and compares the bytes, and reads the same file with OpenSTA's ``read_liberty``. It looks for files named ``*.lib`` and ``*.lib.gz`` under ``$PDK_ROOT`` (``/opt/pdk`` when it is not set) and follows links to folders. A folder that is reached a second time through a link is walked once and named in a note. A compressed file is compared after decompression.

Each file gets its own ``sta -no_init -no_splash -exit sta/read.tcl`` process. OpenSTA has read the file when it exits with status 0 and prints the cell count of ``sta/read.tcl``; it has refused the file when it exits with a non-zero status and an ``Error`` line. Warnings are counted. Anything else, such as a time-out, a crash or a missing ``sta``, is a failure of the sweep and never a read or a refusal. eclink's verdict is ``exact``, ``refused`` (a ``LibertyError``), ``differs`` (read, but written back with other bytes) or ``failed`` (a time-out or another exception).

Files are grouped into families by kit and library folder: the folder below ``libs.ref``, ``libs.tech`` or ``libraries``, or else the first folder in the kit, such as ``sky130A/sky130_fd_io`` or ``sky130_fd_sc_hdll/nldm``. The script prints a line for each file as it is judged, then a table by family, the files that both readers refuse with both messages, and the files on which they disagree. It exits with status 1 when they disagree on any file, which includes a file that OpenSTA reads and eclink refuses or does not write back exactly, or when a folder cannot be listed. You set the number of files judged at once with ``-j`` (by default, the CPUs that the process may use), the time-out of each reader with ``--timeout`` (600 s) and the kit root with ``--root``.

``tests/test_kit_liberty.py`` does the same for the smallest file of each family that it finds, so it follows the kits that are installed. It fails when the kit root holds no Liberty file. It also reads ``tests/cases/liberty/revision_word.lib`` back exactly and checks that ``bad_values_word.lib`` is refused at line 31.

Results
-------

Run: ``make kit-liberty`` on 2026-12-20 with 8 jobs on the 8-core development machine, while ``make lib`` ran six ngspice jobs on the same cores. The sweep took 80 s of wall time and 183 s of user time. The two ccsnoise libraries of sky130_fd_sc_hd (68 MB and 71 MB) took 50 s and 55 s in eclink and 9 s and 11 s in OpenSTA; the sweep judges the largest files first.

.. list-table::
   :header-rows: 1

   * - Family
     - Files
     - MB
     - eclink exact
     - eclink refused
     - OpenSTA read
     - OpenSTA refused
     - OpenSTA warnings
     - Agree
   * - asap7/cdslib
     - 1
     - 0.0
     - 0
     - 1
     - 0
     - 1
     - 0
     - 1
   * - ihp-sg13g2/ngspice
     - 32
     - 0.4
     - 0
     - 32
     - 0
     - 32
     - 0
     - 32
   * - ihp-sg13g2/qucs-s
     - 3
     - 0.1
     - 0
     - 3
     - 0
     - 3
     - 0
     - 3
   * - ihp-sg13g2/sg13g2_io
     - 7
     - 1.2
     - 7
     - 0
     - 7
     - 0
     - 0
     - 7
   * - ihp-sg13g2/sg13g2_sram
     - 84
     - 5.1
     - 84
     - 0
     - 84
     - 0
     - 0
     - 84
   * - ihp-sg13g2/sg13g2_stdcell
     - 6
     - 10.3
     - 6
     - 0
     - 6
     - 0
     - 0
     - 6
   * - ihp-sg13g2/xyce
     - 25
     - 0.2
     - 0
     - 25
     - 0
     - 25
     - 0
     - 25
   * - sky130A/sky130_fd_io
     - 627
     - 50.4
     - 587
     - 40
     - 587
     - 40
     - 587
     - 627
   * - sky130A/sky130_fd_sc_hd
     - 18
     - 344.8
     - 18
     - 0
     - 18
     - 0
     - 0
     - 18
   * - sky130A/sky130_sram_macros
     - 10
     - 0.2
     - 10
     - 0
     - 10
     - 0
     - 0
     - 10
   * - sky130_fd_sc_hdll/nldm
     - 3
     - 9.2
     - 3
     - 0
     - 3
     - 0
     - 0
     - 3
   * - Total
     - 816
     - 421.7
     - 715
     - 101
     - 715
     - 101
     - 587
     - 816

eclink and OpenSTA agree on all 816 files. Every file that OpenSTA reads is written back exactly, including the 84 sg13g2 SRAM libraries with ``revision : 1.0.0 ;`` and similar words, and the three compressed sky130_fd_sc_hdll libraries.

Both readers refuse 101 files:

- 40 sky130_fd_io libraries, 18 of ``top_pwrdetv2`` and 22 of ``top_sio_macro``, have lines of ``*`` after the closed licence comment at the top (line 18 in ``sky130_fd_io__top_pwrdetv2_ff_100C_1v95_5v50_1v65.lib``). eclink reports ``stray token '*'`` and OpenSTA a syntax error at the same line.
- 57 SPICE model libraries of sg13g2 for ngspice and Xyce, 3 Qucs-S component libraries and the Cadence ``cds.lib`` of asap7 are named ``.lib`` but are not Liberty. Both readers stop at their first or second line.

The 587 OpenSTA warnings are one for each sky130_fd_io library that it reads, all ``default_fanout_load is 0.0``.
