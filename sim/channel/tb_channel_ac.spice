* tb_channel_ac: AC insertion loss of the lumped RLGC bench channel (Ibris)
* Source: +-0.5 V AC differential, 50 ohm per leg. Termination: 100 ohm differential
* (2 x 50 ohm from each leg to ground). A zero-length reference path with the same
* source and termination sits in the same deck, so loss = dB(ref) - dB(channel).
* Parsed by ibris/channel.py: lines "IBRIS_LOSS <f_Hz> <loss_dB>".
.include ../channel/channel_rlgc.spice

* channel path
VSP sp 0 DC=0 AC 0.5 0
VSN sn 0 DC=0 AC 0.5 180
RSP sp inp 50
RSN sn inn 50
XCH inp inn rxp rxn channel_rlgc
RTP rxp 0 50
RTN rxn 0 50

* zero-length reference path
VRP rp 0 DC=0 AC 0.5 0
VRN rn 0 DC=0 AC 0.5 180
RRP rp refp 50
RRN rn refn 50
RTRP refp 0 50
RTRN refn 0 50

.control
foreach f 1 1e8 2e8 4e8 8e8 1.6e9
  ac lin 1 $f $f
  let loss = db(v(refp)-v(refn)) - db(v(rxp)-v(rxn))
  echo "IBRIS_LOSS $f $&loss"
end
quit
.endc
.end
