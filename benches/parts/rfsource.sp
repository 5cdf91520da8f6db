* OOK RF source
.subckt rfsource out ref params: prf_dbm=-50 fcarrier=868meg tsettle=3u tspace=10u tmark=10u tedge=30n
.param vpeak={sqrt(8*50*1e-3*pow(10, prf_dbm/10))}
.param ton={tsettle+tspace}
.param toff={tsettle+tspace+tmark}

* Shape the envelope
* Edges are linear over tedge, so the 10 to 90% time is 0.8 tedge.
benv env ref v=max(0, min(1, min((time-ton)/tedge, (toff-time)/tedge)))

* Drive the carrier through 50 ohm
* vstim is 0 V in a transient and gives AC analyses a 1 V open-circuit stimulus.
bcarrier open ref v={vpeak}*v(env, ref)*sin(2*pi*fcarrier*time)
vstim open drive dc 0 ac 1
rsource drive out 50
.ends rfsource
