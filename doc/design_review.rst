Second review of the plan
=========================

Cases found by reading the plan and the specification after the first review (R1-R12, in
``docs/review.md``). Each case that held for the plan is entered here, with the run that
showed it and what the project does about it.

1. Benches could simulate the schematic core after the core is drawn
---------------------------------------------------------------------

*Case.* The binding rows are taken on the extracted layout, but every deck includes the
hand-written ``spice/rajah_balun.spice``. If the decks kept simulating that schematic core once
the drawn core exists, a drawn asymmetry would never be seen: 80 fF more on OUTN than on OUTP
(R_L about 300 ohm, 220 fF nominal) adds about 7 degrees of phase error at 1.2 GHz, against a
limit of 6.

*Run.* On a copy of the project, ``rajah_balun`` was listed as a cell of the configuration with a
netlist of its own, equal to ``spice/rajah_balun.spice`` but with 105 fF of wire on OUTN instead
of 25 fF; ``signoff sim signoff/rajah_balun.toml ac --corner tt`` then took the listed netlist
(the deck's own ``.subckt rajah_balun`` was dropped from ``run.sp``) and printed a phase error of
9.5 degrees against 1.2 with the equal estimates; imbalance went from 0.19 to 0.60 dB. The
case's physics holds, and signoff already substitutes a listed cell for a deck's own copy.

*Status.* Not built yet: the core is not drawn. The rule stands in ``signoff/pending``
(``extracted_benches``): when the core is drawn, the configuration lists the core alone with its
layout key, so every deck runs on the extracted ``rajah_balun`` that signoff supplies; the
hand-written core stays for LVS and for schematic runs. R10's check (C(OUTP) - C(OUTN) at most
5 fF on the extraction) comes with it.
