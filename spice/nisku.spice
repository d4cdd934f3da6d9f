.subckt nisku rfin rfout phase180 phase90 phase45 phase22 phase11
+ trim180_1 trim180_0 trim90_1 trim90_0 trim45_1 trim45_0 trim22_1 trim22_0 trim11_1 trim11_0 vdd vss
+ schematic_cores=1
* order chosen with the model over all 120 orders for the least band rms at the corner passives
* schematic_cores=0 leaves out the wire loads of the drawn cores, for use with their extraction
xbit22 rfin node1 phase22 trim22_1 trim22_0 vdd vss bit22 wire={schematic_cores}
xbit11 node1 node2 phase11 trim11_1 trim11_0 vdd vss bit11 wire={schematic_cores}
xbit90 node2 node3 phase90 trim90_1 trim90_0 vdd vss bit90 wire={schematic_cores}
xbit180 node3 node4 phase180 trim180_1 trim180_0 vdd vss bit180 wire={schematic_cores}
xbit45 node4 rfout phase45 trim45_1 trim45_0 vdd vss bit45 wire={schematic_cores}
.ends
