.subckt tournel_filter inp inn outp outn vcm iref en trim0 trim1 trim2 vdd vss
* the model in the channel's place, for the channel's fixture: the .model card tournel_ladder comes from the
* bench, the trim is in its capacitances, vcm is the transistors' figure at the corner
nladder inp inn outp outn vcm tournel_ladder
vvcm vcm vss {vcm}
riref iref vss 10k $ the bench's reference current returns here: 0.1 v
.ends tournel_filter
