# Floating trim finger gates

The first slice drove each trim finger gate to vrefp or vrefn through a small static driver (an nMOS passing vrefn and a pMOS passing vrefp). At typical, slice 7 showed a threshold of +30.7 mV at code 0 and -32.6 mV at code -1, where +1.2 mV and -1.2 mV were expected.

The bit-5 finger gates carry about 1.4 pF and the drivers have tens of kilohms, so the gates float for the whole decision. They followed the bank drain through the fingers' gate-drain capacitance by 50 to 110 mV, and the vrefn gate (weak nMOS driver) and the vrefp gate (stronger pMOS driver) did not recover alike. After a decision the winner's drain stays high while its output discharges, so the kick also depended on the last decision.

The fix removes the gate drivers. Every finger now has its gate on a reference line, as the reference units do, and a pair of drain switches steers each finger copy to side A or side B from the code bit. With ideal finger gates the same slice gave +3.7 mV at code 0, which confirmed the cause.

Found with a one-slice transient at tt and a separate bisection per code, outside the project's benches.
