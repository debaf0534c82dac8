# Switches conducting with vddd at 0 V

With vddd at 0 V and vdda up, vdda drew 1.01 µA at tt and 1.45 µA at ff_hot against about 116 nA in operation, and x, vx and vcm sat near 1.0 V. Every switch's LVT PMOS half had its gate driven by an inverter on vddd, so with vddd at 0 V all of those gates sat at 0 V and every PMOS half conducted. The lower-plate switches then joined vcm to vx, and the two followers of crusa_bias drove against each other.

The gate complements in crusa_safr and the hold short's in crusa_core now come from inverters on vdda, and tools/draw_core.py draws their PMOS halves in vdda's well. A low phase then leaves each PMOS gate at vdda whether vddd is present or not. A high phase at vddd leaves up to 0.36 V of V_SG on the driver's PMOS when vddd is the lower supply, and at ff_hot the first drivers (w=0.84, l=0.15) leaked 1.8 µA each there and about 20 nA each with equal supplies, which doubled vdda's current in reset. They are now w=0.42, l=1, which leak 25 pA at 0.36 V. crusa_core's vddd port reaches no device any more and is kept as a pin of its own. The late_vddd bench prints vdda's current with vddd at 0 V against its current with the logic in reset.
