* ==============================================================================
* ccf_pa.spice  2.4 GHz continuous class-F PA, top cell
* ==============================================================================

.subckt ccf_pa RFIN RFOUT EN VDD VDD_PA VSS
xbias   EN VDD VSS VG VBD            bias
xim     RFIN IN VSS                  input_match
xdrv    IN DRV VDRV VBD EN VDD VSS   driver
xis     DRV G VDRV VSS               interstage
xps     G D VG VSS                   power_stage
xon     D RFOUT VDD_PA VSS           output_network
.ends ccf_pa
