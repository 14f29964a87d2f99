# Planted detector fault failed to build

The first CI run with the drawn calibration path (a clean clone of 592f512) ended with bauvco SIGNOFF FAIL. Every row ran, but the planted fault detector_replica_length was not judged, because its build, `make layout` in signoff's copy of the project, stopped while layout/draw.py imported the kit's PCell library:

```
FileNotFoundError: [Errno 2] No such file or directory: '/tmp/via_stack_code_pre.py'
```

## Cause

On import, the kit's sg13g2_pycell_lib preprocesses some of its PCell modules into files with fixed names in the temporary folder (for example via_stack_code_pre.py), loads them and deletes them. signoff builds the planted faults side by side, and the DAC fault's `make layout-netlist` drew the layout at the same time as the detector fault's `make layout`, so one import deleted the other's file before it was loaded. Six imports started together failed one or two times in each of five tries.

## Fix

layout/draw.py now points Python's temporary folder at a private folder of its own while the library loads, and removes that folder afterwards. Eighteen imports started six at a time then all loaded.
