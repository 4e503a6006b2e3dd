* furdrv_core: OTA, CMFB and trim DAC, the drawn cell
* CMCY (the CMFB's output) and CMCX (the gates of the CMFB share of the folding sinks) are one net in furdrv,
* brought out apart so that a bench can break the common-mode loop on the extracted core.
.subckt furdrv_core VDD VSS VIP VIN VOP VON VOCM VBN VCN VBP VCP VBT ENA TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMCY CMCX
xota VDD VSS VIP VIN VOP VON FOLDP FOLDN CMCX VBN VCN VBP VCP ENA furdrv_ota
xcmfb VDD VSS VOP VON VOCM CMCY VBN ENA furdrv_cmfb
xtrim VDD VSS FOLDP FOLDN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBT VCP ENA furdrv_trim
.ends furdrv_core
