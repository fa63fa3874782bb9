# Run folder of the flow bench

## Failure

The first clean-clone CI run with the flow bench (commit 46cebc2) failed every flow row at tt with
"run folder .../build/signoff/adaslope/spec/flow/tt lies inside the repository", so no flow
figure was printed.

## Cause

The bench refused any run folder inside the repository, to keep the flow's results out of the
tree. Its own runs had used folders under /tmp, while `signoff run` gives every bench a folder
under build/, which git ignores.

## Fix

The bench accepts a run folder under build/ and still refuses one elsewhere in the tree. A run of
the flow bench with its folder under build/ then met every flow row, and the CI run of cf1d3c0
judged them all (see Controller layout flow).
