# Charge pump up and down matching

## Design

The up current is a 1:1 copy of the PMOS master `Npbias`. The down current is a 1:1 copy of the NMOS master `Nnbias`, which is fed by `Ncopyn`, a second copy of `Npbias`.

## Failure

With plain diode masters the pump devices saw 60 mV to 90 mV less drop than their masters, the drop of the steering switches. Putting a replica switch only in series with `Npbias` made matching worse, and the down current came out 3.4% high at ss and 3.8% high at ff and 125 C with vc at 0.35 V.

## Cause

The replica lowered the drop of `Npbias` alone, so `Ncopyn` ran at a larger drop than its master and handed a larger current to the NMOS side.

## Fix

The replica switch `Npreplica` sits in the drain of `Ncopyn`, and `Nnreplica` in the drain of `Nnbias`. With vc equal to `v(nbias)`, `Ncopyn` and `Nsource` then see the same drop, and so do `Nnbias` and `Nsink`, so up and down match there at every corner. `v(nbias)` lies between 0.32 V and 0.38 V over the corners.

| corner | up minus down at vc = 0.30 V | 0.35 V | 0.40 V |
| --- | --- | --- | --- |
| tt | +2.0% | +0.2% | -1.5% |
| ss | +2.2% | -0.4% | -3.2% |
| ff | +2.2% | +0.6% | -1.0% |
| ss, -40 C | +1.6% | +0.6% | -0.6% |
| ff, 125 C, 0.665 V | +1.4% | -1.1% | -3.9% |

Away from that point the mismatch follows the output conductance of `Nsource` and `Nsink`, which is about 0.3 per volt and barely improves with longer channels in these models.
