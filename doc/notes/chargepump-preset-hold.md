# Charge pump hold during preset

## Failure

The preset bench (signoff sim preset at tt, ss and ff, schematic) showed that vc left the tie's tap while preset was asserted. The PFD stays enabled through PRESET and SEARCH, so the pump kept steering its 60 uA into the closed tie. With up held by the divider in reset, vc ended PRESET about 10 to 11 mV above the tap, and the worst search-window error was 0.49 % at tt, 0.56 % at ss and 0.39 % at ff. The DC sweeps with up or down steered moved the tap by +11.6 mV and -11.5 mV at ss. On a trial band that is off its target, that is about 3.5 % of vc and can move a count by up to three or four counts toward 64.

## Cause

The tie's 130 to 240 ohm source resistance holds vc only against the pump's current, and the plan assumed that the pump carried none while preset was asserted.

## Fix

Two switches in the charge pump (`Npumpholdp`, `Npumpholdn`) pull the source and sink mirror gates to their rails while preset is asserted, so up and dn carry no current until CLOSE releases the tie. They sit on the static bias nodes, so the up and dn paths keep their timing. The real-number pump model drops the up and dn currents while preset is asserted in the same way.

| Figure (preset bench, schematic) | tt | ss | ff |
|---|---|---|---|
| window error before | 0.488 % | 0.555 % | 0.393 % |
| window error after | 0.023 % | 0.153 % | 0.001 % |
| tap shift with up steered, after | 0 mV | 0.06 mV | 0 mV |
| open-tie leakage at 125 C, after | 0.054 uA | 0.0453 uA | 0.0635 uA |
