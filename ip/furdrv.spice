* furdrv: offset-trimmed unity-gain CDAC driver with kick-back filter
.subckt furdrv VDD VSS INP INN OUTP OUTN VOCM IBIAS ENA TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xcore VDD VSS VIP VIN VOP VON VOCM IBIAS VCN VBP VCP VBT ENA TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cmc cmc furdrv_core
xbias VDD VSS IBIAS VCN VBP VCP ENA VOCM VBT furdrv_bias
xfbnet INP INN VIP VIN VOP VON VSS furdrv_fbnet
xfilter VOP VON OUTP OUTN VSS furdrv_filter
.ends furdrv
