* Driver, RC network and comparator
.subckt redac_core EN D CONNECT CK RST CHOP STROBE CMP_EN VREFH VREFL RCN HLD FOL IBIAS OUT AVDD VSS
XDRV EN D CONNECT CK VREFH VREFL DRV END AVDD VSS redac_driver
XRC DRV END RST RCN VREFL AVDD VSS redac_rc
XCMP HLD FOL CHOP STROBE CMP_EN IBIAS OUT AVDD VSS redac_comparator
.ends redac_core
