# The model tests removed the model folder

The model's test file asked tcltest for a scratch directory named `model`. Run on its own from the repository root, tcltest made it in the root, found the existing `model/` and removed it with every behavioural block at the end of the run. The test file uses no scratch directory now.
