* time that overlap_a and overlap_b are both above overlap_half, in total and in the longest stretch
* the inputs are taken as linear between the samples of the plot's time scale

* input checks
let overlap_ok = 0
let overlap_ok = length(overlap_a) * length(overlap_b) * length(overlap_half)
if overlap_ok eq 0
  echo "Error: overlap.inc: overlap_a, overlap_b or overlap_half is missing, no nor_overlap_ns"
end
if overlap_ok ne 0
  let overlap_ok = (length(overlap_a) eq length(time)) * (length(overlap_b) eq length(time))
  let overlap_ok = overlap_ok * (length(time) gt 1) * (length(overlap_half) eq 1)
  if overlap_ok eq 0
    echo "Error: overlap.inc: the inputs do not follow the time scale of the plot, no nor_overlap_ns"
  end
end

* a stuck or absent signal must not read as zero overlap
if overlap_ok ne 0
  let overlap_rises = (vecmax(overlap_a) gt overlap_half) + (vecmax(overlap_b) gt overlap_half)
  let overlap_ok = (overlap_rises gt 0) * (vecmin(overlap_a) lt overlap_half) * (vecmin(overlap_b) lt overlap_half)
  if overlap_ok eq 0
    echo "Error: overlap.inc: an input never crosses the half level, no nor_overlap_ns"
  end
end

if overlap_ok ne 0
  let overlap_top = length(time) - 1
  let overlap_last = overlap_top - 1
  let overlap_t0 = time[0,overlap_last]
  let overlap_t1 = time[1,overlap_top]

  * part of each interval where a is above the half level, from overlap_alo to overlap_ahi
  let overlap_a0 = overlap_a[0,overlap_last] - overlap_half
  let overlap_a1 = overlap_a[1,overlap_top] - overlap_half
  let overlap_step = overlap_a0 - overlap_a1
  let overlap_cross = overlap_a0/(overlap_step + (overlap_step eq 0))
  let overlap_alo = (overlap_a0 le 0) * ((overlap_a1 gt 0)*overlap_cross + (overlap_a1 le 0))
  let overlap_ahi = (overlap_a1 gt 0) + (overlap_a0 gt 0)*(overlap_a1 le 0)*overlap_cross

  * the same for b
  let overlap_b0 = overlap_b[0,overlap_last] - overlap_half
  let overlap_b1 = overlap_b[1,overlap_top] - overlap_half
  let overlap_step = overlap_b0 - overlap_b1
  let overlap_cross = overlap_b0/(overlap_step + (overlap_step eq 0))
  let overlap_blo = (overlap_b0 le 0) * ((overlap_b1 gt 0)*overlap_cross + (overlap_b1 le 0))
  let overlap_bhi = (overlap_b1 gt 0) + (overlap_b0 gt 0)*(overlap_b1 le 0)*overlap_cross

  * intersection of the two parts, in seconds
  let overlap_lo = (overlap_alo + overlap_blo + abs(overlap_alo - overlap_blo))/2
  let overlap_hi = (overlap_ahi + overlap_bhi - abs(overlap_ahi - overlap_bhi))/2
  let overlap_span = overlap_hi - overlap_lo
  let overlap_len = (overlap_span + abs(overlap_span))/2 * (overlap_t1 - overlap_t0)
  let overlap_total = mean(overlap_len) * length(overlap_len)

  * stretches begin where both were not high at the interval's start, or at the first interval
  let overlap_both = (overlap_a gt overlap_half) * (overlap_b gt overlap_half)
  let overlap_index = vector(length(overlap_len))
  let overlap_start = (overlap_len gt 0) * (((1 - overlap_both[0,overlap_last]) + (overlap_index eq 0)) gt 0)
  let overlap_stop = (overlap_len gt 0) * (((1 - overlap_both[1,overlap_top]) + (overlap_index eq overlap_last)) gt 0)

  * longest stretch
  let overlap_max = 0
  let overlap_after = overlap_t0[0] - 1
  while 1
    let overlap_begin = vecmin(overlap_t0 + (1 - overlap_start*(overlap_t0 ge overlap_after))*1e3)
    if overlap_begin ge 1e3
      break
    end
    let overlap_end = vecmin(overlap_t1 + (1 - overlap_stop*(overlap_t1 gt overlap_begin))*1e3)
    let overlap_inside = (overlap_t0 ge overlap_begin) * (overlap_t1 le overlap_end)
    let overlap_piece = mean(overlap_len * overlap_inside) * length(overlap_len)
    if overlap_piece gt overlap_max
      let overlap_max = overlap_piece
    end
    let overlap_after = overlap_end
  end

  let nor_overlap_ns = overlap_total * 1e9
  let nor_overlap_max_ns = overlap_max * 1e9
  print nor_overlap_ns
  print nor_overlap_max_ns
end
