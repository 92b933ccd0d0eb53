* ----------------------------------------------------------------------------
* alsib_trim_code.spice    TRIM code held on the macro's pins
* ----------------------------------------------------------------------------

* code found by the trim search at tt, 27 C, without mismatch
.param trim_code = 16
