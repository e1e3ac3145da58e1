# Case

```
ref --> pfd --> vco --> clk_out
```

### Loop steps on transistors

`make loop-steps` steps the loop both ways. The runs are own runs at commit 0123abc.

| corner | +S | -S |
|---|---|---|
| slow | 5.0 / 0.5 | 5.1 / 0.6 |

Half the sum stays small.

![bands](doc/img/tuning.png)
