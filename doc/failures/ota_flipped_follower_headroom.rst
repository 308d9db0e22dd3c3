Flipped follower in the sense stage runs out of headroom
========================================================

The first sense stage referred each sense device to a flipped voltage follower on the opposite input, so that the follower current stayed fixed while the sense current grew. The follower drain sits at the gate voltage of the shunt device, and that must lie about 0.1 V above the follower source. With the follower gate at the highest input (VCM + 200 mV, 1.39 V at ff_hot) the shunt would need about 1.1 V of gate drive, while a standard NMOS at under a microampere gives 0.65 to 0.8 V. At tt the follower already ran with 25 mV across it.

The follower was replaced by a plain wide LVT follower with a fixed 0.4 uA bias. Each follower node is also fed a copy of the sense sum from the boost diode, which returns the current of its own sense device, so the follower current stays within the small idle current of the opposite sense device. The present stage returns the whole of a shared sum instead (see the note on the boost lag across the passband).
