# Dac bench put offsets on the bias of every seed

The dac bench gave every device of the corner netlist a threshold offset in each seed, bias and tdc_dac included, while the trim stayed at the code found with nominal devices. The unit current of each seed then moved with the offsets of the bias, which calibration would have trimmed out on a real die. At tt the ring current at mid code ranged from 2.63 to 5.06 mA over the 8 seeds, against 3.17 mA with nominal devices, so each seed measured its carries at a different operating point. At ff the operating point of seed 7 failed at code 768 with "Transient op failed, timestep too small", and every later point of that run was lost.

The mismatch copy now puts offsets on the devices of integral_dac only. Each offset is still drawn from the seed, the subcircuit and the instance name, so the DAC keeps the offsets it had. At tt the ring current now stays within 3.16 to 3.17 mA over the seeds, the worst step moved from 11.1 to 10.5 LSB, and seed 7 runs at ff. A test gives the copy a netlist with a bias device beside the DAC's and finds offsets on the DAC's devices only.
