* the macro in its pins, trim code from the parameter code

.include pins.inc

.param code=32
.include code.inc
