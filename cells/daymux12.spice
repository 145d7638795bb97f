* Daymux12 top level: the 1.2 V port on sg13_lv, pins as daymux. daymux12_open has the feedback
* wire cut into fb (sensed at out, ahead of rsil) and inn; daymux12 closes it, so the loop bench
* breaks this very netlist.
.subckt daymux12_open in0 in1 in2 in3 sel0 sel1 en mode ibias pad fb inn vdd vss

* BLOCKS
Xdecoder sel0 sel1 en mode s0 s0b s1 s1b s2 s2b s3 s3b park on onb fast fastb vdd_decoder vss decoder12
Xmux in0 in1 in2 in3 s0 s0b s1 s1b s2 s2b s3 s3b park muxout vdd_mux vss mux12
Xbias ibias on onb fast fastb vbp pg n1 n2 fb vdd_bias vss bias12
Xamp muxout inn fb vbp pg n1 n2 fbl fbr vdd_amp vss rnic
Xpadnet fb pad vdd_padnet vss padnet

* SUPPLY ROUTES
* Each block has its own vdd strap, so its share of the supply current can be read.
XRVD vdd vdd_decoder Rparasitic r=0.5
XRVM vdd vdd_mux Rparasitic r=0.5
XRVB vdd vdd_bias Rparasitic r=0.5
XRVA vdd vdd_amp Rparasitic r=0.2                  $ wider strap for the 0.25 mA of the amplifier
XRVP vdd vdd_padnet Rparasitic r=0.5

* WIRE LOADS
* Estimates for the routes between blocks, as in the 3.3 V port, since no block of this port is
* drawn yet.
XWI0 in0 vss cparasitic c=10f               $ input routes from the observed nodes, about 100 um each
XWI1 in1 vss cparasitic c=10f
XWI2 in2 vss cparasitic c=10f
XWI3 in3 vss cparasitic c=10f
XWC0 in0 muxout cparasitic c=3f             $ each input beside muxout inside mux12, the bound that the drawn mux4 keeps under
XWC1 in1 muxout cparasitic c=3f
XWC2 in2 muxout cparasitic c=3f
XWC3 in3 muxout cparasitic c=3f
XWS0 s0 vss cparasitic c=8f                 $ select lines, decoder to mux, about 60 um each
XWS0B s0b vss cparasitic c=8f
XWS1 s1 vss cparasitic c=8f
XWS1B s1b vss cparasitic c=8f
XWS2 s2 vss cparasitic c=8f
XWS2B s2b vss cparasitic c=8f
XWS3 s3 vss cparasitic c=8f
XWS3B s3b vss cparasitic c=8f
XWPK park vss cparasitic c=8f
XWON on vss cparasitic c=10f                $ decoder to bias, about 80 um
XWONB onb vss cparasitic c=10f
XWF fast vss cparasitic c=10f
XWFB fastb vss cparasitic c=10f
XWIB ibias vss cparasitic c=15f             $ pin to the bias diode
XWMO muxout vss cparasitic c=10f            $ mux to the pair gate
XWVB vbp vss cparasitic c=15f               $ bias line to the amplifier's PMOS sources
XWPG pg vss cparasitic c=3f                 $ park switches beside the amplifier
XWN1 n1 vss cparasitic c=3f
XWN2 n2 vss cparasitic c=3f
XWO fb vss cparasitic c=25f                 $ output bus to padnet and the pull-down
XWIN inn vss cparasitic c=5f                $ feedback return to the pair
XWPD pad vss cparasitic c=20f               $ rsil to the bond pad
.ends daymux12_open

.subckt daymux12 in0 in1 in2 in3 sel0 sel1 en mode ibias pad vdd vss
Xopen in0 in1 in2 in3 sel0 sel1 en mode ibias pad fb fb vdd vss daymux12_open
.ends daymux12
