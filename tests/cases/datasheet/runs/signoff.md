# CleanDot sign-off

This is a made-up record for the tests of the datasheet generator.

| Run | |
|---|---|
| Command | `signoff run signoff/cleandot.toml` |
| Recorded at commit | abc1234 |
| Finished | 2000-01-01 00:00 UTC |
| Rows not met | 0 |
