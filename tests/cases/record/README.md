# Run record test case

run/ is a made-up sign-off output folder, written by hand in the layout that `signoff sim` leaves: spec/table.md, spec/values.csv and one folder a bench run with its logs.
