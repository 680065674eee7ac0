* no cell netlist: the device is instantiated in the bench
