* Bench detector

* 0.2 pF a-Si:H pixel with its leakage as a reverse-biased diode
* Is is the leakage, with no temperature dependence so .noise sees 2qI of
* exactly that current. The return node is a fixed bench bias.
.subckt detector in bias ileak=0.5n cdet=0.2p
cdet in bias {cdet}
ddet in bias dleak
.model dleak d is={ileak} n=1 xti=0 eg=0 cjo=0 rs=0
.ends detector
