* ==================================================================================================
* source.inc : the input driver's source resistance
* ==================================================================================================
* 50 Ohm a side, the driver that the stage's gain must not depend on (R37)
.param rsrc=50
