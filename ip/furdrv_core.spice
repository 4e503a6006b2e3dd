* furdrv_core: OTA, CMFB and trim DAC, the drawn cell
.subckt furdrv_core VDD VSS VIP VIN VOP VON VOCM VBN VCN VBP VCP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xota VDD VSS VIP VIN VOP VON FOLDP FOLDN CMC VBN VCN VBP VCP furdrv_ota
xcmfb VDD VSS VOP VON VOCM CMC VBN furdrv_cmfb
xtrim VDD VSS FOLDP FOLDN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBP VCP furdrv_trim
.ends furdrv_core
