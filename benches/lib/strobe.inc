* ==================================================================================================
* strobe.inc : the detector's two decisions about half the amplify phase
* ==================================================================================================
* DSTB2 rises tdsep before 3T/4 and DSTB tdsep after it: 1.8 ns apart, about half the replica's ringing
* period (3-4 ns), so no ringing passes both decisions (R32); 3 ns was a whole period at ss_cold.
.param tdsep=0.9n
