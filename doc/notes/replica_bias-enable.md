# Supply current with en low

With en low the first replica bias still drew 88 uA at tt_25C_1v80 (replica bench, operating point), and vbn stood at 76 mV. The off switch held vbn low, so the output device of the NMOS-input pair conducted backwards from the tail node into vbn, fed by the mirror diode, and the PMOS mirror copied that current into vbn as well. The mirror supply is now switched off with en, and pbias is pulled to vdd. The current with en low is 0.7 nA and vbn is at 0 V.
