* ars_core: the drawn core of AwareRailSlicer (hand-written): clock booster, the pair of
* switched-capacitor level shifters, the pMOS preamplifier and the StrongARM latch.
* Ports as in the architecture's cell table.
.subckt ars_core VDD VSS VSHIFT VR INP INN PB TRK TRKB_BST LCLK PRE PREB VOP VON OUT OUTB VALID
* one booster drives both shifters' TG pMOS gates (sized for the one pair fitted now, review R1)
xbst  VDD VSS VSHIFT TRK TRKB_BST ars_booster
xsh   VDD VSS INP INN VSHIFT VR TRK TRKB_BST PRE PREB VGP VGN ars_shiftpair
xpre  VDD VSS VGP VGN PB VOP VON ars_preamp
xlat  VDD VSS LCLK VOP VON OUT OUTB VALID ars_latch
* wire-load estimates between the blocks (schematic only; extraction replaces them)
cw_gp  VGP  VSS 5f
cw_gn  VGN  VSS 5f
cw_op  VOP  VSS 4f
cw_on  VON  VSS 4f
cw_bst TRKB_BST VSS 8f
.ends ars_core
