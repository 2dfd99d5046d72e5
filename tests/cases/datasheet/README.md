# Holdwin

## Block diagram

```
inp/inn -> [gm] -> [switch] -> [integrator] -> outp/outn
```

## What changed from the published design

| item | thesis | Holdwin | reason |
|---|---|---|---|
| window | about 10 ps | 20 ps | slower quad edges |
| supply | -4.8 V | 2.5 V | system supply |

## Ports
