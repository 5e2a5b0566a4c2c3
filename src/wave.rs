// ============================================================================
// wave.rs  Waveforms that ngspice's wrdata writes
// ============================================================================

/// Time in s and the level of each named vector, from a wrdata file with one scale column
/// (set wr_singlescale) followed by one column per vector.
#[derive(Debug, Clone, PartialEq)]
pub struct Wave {
    pub time: Vec<f64>,
    pub nets: Vec<String>,
    pub values: Vec<Vec<f64>>,
}

impl Wave {
    pub fn read(text: &str, nets: &[String]) -> Result<Wave, String> {
        let mut wave = Wave { time: Vec::new(), nets: nets.to_vec(), values: vec![Vec::new(); nets.len()] };
        for (k, line) in text.lines().enumerate() {
            if line.trim().is_empty() {
                continue;
            }
            let numbers: Option<Vec<f64>> = line.split_whitespace().map(|w| w.parse::<f64>().ok().filter(|v| v.is_finite())).collect();
            let Some(numbers) = numbers.filter(|n| n.len() == nets.len() + 1) else {
                return Err(format!("line {}: garbled sample '{line}', expected time and {} levels", k + 1, nets.len()));
            };
            if wave.time.last().is_some_and(|t| numbers[0] < *t) {
                return Err(format!("line {}: time {} runs backwards", k + 1, numbers[0]));
            }
            wave.time.push(numbers[0]);
            for (column, v) in wave.values.iter_mut().zip(&numbers[1..]) {
                column.push(*v);
            }
        }
        if wave.time.len() < 2 {
            return Err("the waveform holds fewer than two samples".into());
        }
        Ok(wave)
    }

    fn column(&self, net: &str) -> Result<&[f64], String> {
        let i = self.nets.iter().position(|n| n.eq_ignore_ascii_case(net)).ok_or_else(|| format!("no waveform of {net}"))?;
        Ok(&self.values[i])
    }

    /// Level of `net` at time `t` in ns, interpolated.
    pub fn at(&self, net: &str, t: f64) -> Result<f64, String> {
        let v = self.column(net)?;
        let t = t * 1e-9;
        if t < self.time[0] || t > *self.time.last().unwrap() {
            return Err(format!("{net}: {} ns lies outside the run", t * 1e9));
        }
        let k = self.time.partition_point(|x| *x < t);
        if k == 0 {
            return Ok(v[0]);
        }
        let (t0, t1) = (self.time[k - 1], self.time[k]);
        Ok(if t1 == t0 { v[k] } else { v[k - 1] + (v[k] - v[k - 1]) * (t - t0) / (t1 - t0) })
    }

    /// Least and greatest level of `net` from `a` to `b` ns, ends included.
    pub fn range(&self, net: &str, a: f64, b: f64) -> Result<(f64, f64), String> {
        let v = self.column(net)?;
        let (ends_a, ends_b) = (self.at(net, a)?, self.at(net, b)?);
        let (mut lo, mut hi) = (ends_a.min(ends_b), ends_a.max(ends_b));
        for (t, x) in self.time.iter().zip(v) {
            if *t > a * 1e-9 && *t < b * 1e-9 {
                lo = lo.min(*x);
                hi = hi.max(*x);
            }
        }
        Ok((lo, hi))
    }
}

