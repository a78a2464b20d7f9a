* CML driver with a 100 ohm differential source

* Two pairs share the 50 ohm loads with crossed collectors, so the open-circuit swing is
* (ione - itwo) x 100 ohm = vin_pp and the crossed pair cancels the base-collector feed-through.
* The tails split 5 mA up to 300 mVpp; above, the total grows so that itwo keeps 1 mA.
.subckt driver outp outn vdrv vee vin_pp=0.2 fin=56g
.param iminimum=1m
.param itotal={max(5m, vin_pp/100 + 2*iminimum)}
.param ione={(itotal + vin_pp/100)/2}
.param itwo={(itotal - vin_pp/100)/2}

* ideal loads
rloadp vdrv outp 50
rloadn vdrv outn 50

* input sine, on at 10 ps
vcommon common vee 2.6
vsine sine vee dc 0 sin(0 0.6 {fin} 10p)
esinep gatep common sine vee 0.5
esinen gaten common sine vee -0.5

* straight pair
xq1 outn gatep tailone vee npn13G2 Nx=2
xq2 outp gaten tailone vee npn13G2 Nx=2
* crossed pair
xq3 outp gatep tailtwo vee npn13G2 Nx=2
xq4 outn gaten tailtwo vee npn13G2 Nx=2

itailone tailone vee {ione}
itailtwo tailtwo vee {itwo}
* At 100 C an ideal current into a tail whose devices are still off in an early Newton step
* left the operating point singular at some amplitudes. 1 Mohm keeps the tails defined; both
* take the same 1.7 uA, so the difference that sets vin_pp is untouched.
rtailone tailone vee 1meg
rtailtwo tailtwo vee 1meg
.ends driver
