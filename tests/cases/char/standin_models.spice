* standin_models: what tests/test_char_energy.py puts in place of the kit's combined models.
.lib tt
.param standin_ohms=5e3
.endl tt
