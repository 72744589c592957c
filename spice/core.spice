* whelkmux core
.subckt core inp inn out ibias en vdd vss
xota inp inn out vbp n1 mirror vdd vss ota
xbias ibias en enb vbp vdd vss bias
xprecharge enb n1 mirror vss precharge
.ends core
