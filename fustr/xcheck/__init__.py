"""fustr.xcheck: the independent checker of the Liberty files (issue 15 item 5).

It re-simulates, with plain SPICE decks it writes itself (fustr.xcheck.deck),
every entry type of every cell of every Liberty file at three points of each
table, over the input vectors or states where the Liberty value must be the
worst, and fails beyond the tolerances of xcheck.yaml.  It shares no bench or
measurement code with fustr.char: it reads the Liberty with
fustr.char.liberty.parse and the extraction record (nets.json) and netlist,
which are its inputs.  See README.md here."""
