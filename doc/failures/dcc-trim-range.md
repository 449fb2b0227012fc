# DCC trim range too narrow

The first edge-delay stage had a single minimum-length LVT fin beside each trim transistor and a restoring inverter of 2 by 2 fins. A trim sweep at tt with a 50 % input and the trim driven from a source moved the pin duty only from 45.9 % to 58.4 %, which is about -4 % and +9 % against the required +-8 %. The node between the two inverters carried well under 1 fF, so even the fixed devices alone switched it in a few picoseconds and the trim had little delay to take away. We replaced each fixed device with two 40 nm RVT devices in series and raised the restoring inverter to 8 PMOS and 6 NMOS fins, which loads that node more. The same sweep then reached 39.4 % to 69.3 %.
