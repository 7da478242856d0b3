* tests/cases/kit/toyheader.spice: the header of the kit tests' toy decks, in place of the kit's
* models (written for tests/test_kit_procs.py). The toy cells hold their own switch
* models, so nothing is needed here but the temperature.
.temp 25
