| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| signed differential DC gain with the output offset nulled | at least 70 | 74.8 | dB | ss_hot cload=5p | 74.8 | 76.2 | met |
| unity-gain frequency of the differential gain, 5 pF on each output | at least 20 | 24.6 | MHz | ss_hot cload=5p | 24.6 | 31.5 | met |
| phase margin for CL from 5 pF to 50 pF on each output | at least 50 | 58.4 | deg | ss_hot cload=5p | 58.4 | 71.5 | met |
| all current drawn by the block, the reference branch included | at most 400 | 352 | uA | tt | 318.5 | 352 | met |
| bounding box of the layout, guard ring included | at most 12000 | 10474 | um2 | the bounding box of pcf_ota | 10474 | 10474 | met |
| 1 where the DC transfer is bistable or never crosses zero | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met |
| unity-gain frequency with 50 pF on each output | no limit | 8.1 | MHz | tt cload=50p | 6.3 | 8.1 | measured (stretch) |
