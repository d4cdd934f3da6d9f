.subckt nisku rfin rfout phase180 phase90 phase45 phase22 phase11
+ trim180_1 trim180_0 trim90_1 trim90_0 trim45_1 trim45_0 trim22_1 trim22_0 trim11_1 trim11_0 vdd vss
xbit22 rfin node1 phase22 trim22_1 trim22_0 vdd vss bit22
xbit11 node1 node3 phase11 trim11_1 trim11_0 vdd vss bit11
xbit180 node3 node4 phase180 trim180_1 trim180_0 vdd vss bit180
xbit45 node4 rfout phase45 trim45_1 trim45_0 vdd vss bit45
.ends
