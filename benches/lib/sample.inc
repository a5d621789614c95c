* ==================================================================================================
* sample.inc : the main MDAC's sampling edge and the amplify phase's start
* ==================================================================================================
* PS falls tsmp before PH2 rises. The sub-ADC fires on it and takes up to ~1.5 ns at ss_cold, so D is
* valid when PH2 starts and the MDAC's output never first runs toward the input.
.param tsmp=2.0n
* PH1E, the replica's sampling edge and the detector's reset, falls tph1e before PH2 rises
.param tph1e=0.40n
* PH2 and the strobes come tadv before T/2 and T/2 + T/4, so the amplify phase is longer than the
* track phase by 2 tadv: at ss_cold the ringamp creeps for its last millivolt.
.param tadv=1.0n
