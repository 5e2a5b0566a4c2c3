// ============================================================================
// charge.rs  Per-cycle supply charge of a transient run
// ============================================================================

/// Samples of time in s and of the current into a supply source's positive terminal in A,
/// as ngspice's wrdata writes them (one scale column, then the value).
pub fn read_wave(text: &str) -> Result<Vec<(f64, f64)>, String> {
    let wave = crate::wave::Wave::read(text, &["i".to_string()])?;
    Ok(wave.time.into_iter().zip(wave.values.into_iter().next().unwrap_or_default()).collect())
}

/// Current at time t, interpolated between samples.
fn at(samples: &[(f64, f64)], t: f64) -> f64 {
    let k = samples.partition_point(|(x, _)| *x < t);
    if k == 0 {
        return samples[0].1;
    }
    if k >= samples.len() {
        return samples[samples.len() - 1].1;
    }
    let (t0, i0) = samples[k - 1];
    let (t1, i1) = samples[k];
    if t1 == t0 {
        i1
    } else {
        i0 + (i1 - i0) * (t - t0) / (t1 - t0)
    }
}

/// Charge delivered by the source between `from` and `to`, in C (the integral of -i).
pub fn charge(samples: &[(f64, f64)], from: f64, to: f64) -> f64 {
    let mut points = vec![(from, at(samples, from))];
    points.extend(samples.iter().copied().filter(|(t, _)| *t > from && *t < to));
    points.push((to, at(samples, to)));
    -points.windows(2).map(|w| (w[1].0 - w[0].0) * (w[0].1 + w[1].1) / 2.0).sum::<f64>()
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cycles {
    /// Charge of each counted cycle in C.
    pub charges: Vec<f64>,
    pub mean: f64,
    /// Index of the least and of the greatest cycle, first one on a tie.
    pub least: usize,
    pub greatest: usize,
    /// (max - min) / mean in percent.
    pub spread_pct: f64,
}

/// Charges of `cycles` cycles of length `period`, the first starting at `start`.
pub fn cycles(samples: &[(f64, f64)], start: f64, period: f64, cycles: usize) -> Result<Cycles, String> {
    if period <= 0.0 || cycles == 0 {
        return Err("the period and the number of cycles must be positive".into());
    }
    let end = start + period * cycles as f64;
    let (first, last) = (samples[0].0, samples[samples.len() - 1].0);
    if start < first || end > last * (1.0 + 1e-9) {
        return Err(format!("the waveform runs from {first:e} s to {last:e} s, short of the {cycles} cycles from {start:e} s to {end:e} s"));
    }
    let charges: Vec<f64> = (0..cycles).map(|k| charge(samples, start + k as f64 * period, start + (k + 1) as f64 * period)).collect();
    let mean = charges.iter().sum::<f64>() / cycles as f64;
    if mean <= 0.0 {
        return Err(format!("the mean charge per cycle is {mean:e} C, where the supply must deliver charge"));
    }
    let mut least = 0;
    let mut greatest = 0;
    for (k, q) in charges.iter().enumerate() {
        if *q < charges[least] {
            least = k;
        }
        if *q > charges[greatest] {
            greatest = k;
        }
    }
    let spread_pct = 100.0 * (charges[greatest] - charges[least]) / mean;
    Ok(Cycles { charges, mean, least, greatest, spread_pct })
}

// ----------------------------------------------------------------------------
// The deck's own statement of its window
// ----------------------------------------------------------------------------

/// What a charge deck prints of itself: its counted window (start and period in ns, number
/// of cycles) and ngspice's own integral of the counted source over the window's first
/// cycle, in C as ngspice gives it (negative where the source delivers charge).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Stated {
    pub start_ns: f64,
    pub period_ns: f64,
    pub cycles: usize,
    pub first_cycle_integral: f64,
}

/// Largest difference between lutile's charge of the first counted cycle and ngspice's, as a
/// share of lutile's.
pub const INTEGRAL_SHARE: f64 = 0.01;

/// The statement from the lines "window_start_ns = T", "window_period_ns = T",
/// "window_cycles = N" and "first_cycle_integral = Q" of the deck's output.
pub fn stated(log: &str) -> Result<Stated, String> {
    let value = |key: &str| -> Result<String, String> {
        let found: Vec<String> = log
            .lines()
            .filter_map(|l| l.trim().strip_prefix(key).and_then(|r| r.trim_start().strip_prefix('=')).map(|r| r.trim().to_string()))
            .collect();
        match found.as_slice() {
            [one] => Ok(one.clone()),
            [] => Err(format!("the deck printed no line '{key} = ...'")),
            _ => Err(format!("the deck printed '{key}' {} times", found.len())),
        }
    };
    let number = |key: &str| -> Result<f64, String> {
        let text = value(key)?;
        text.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| format!("{key} '{text}' is not a number"))
    };
    let cycles_text = value("window_cycles")?;
    let cycles = cycles_text.parse::<usize>().map_err(|_| format!("window_cycles '{cycles_text}' is not a whole number"))?;
    Ok(Stated { start_ns: number("window_start_ns")?, period_ns: number("window_period_ns")?, cycles, first_cycle_integral: number("first_cycle_integral")? })
}

/// Fails where the window asked for differs from the deck's, or where the charge of its first
/// cycle differs from the deck's own integral by more than INTEGRAL_SHARE.
pub fn agrees(stated: &Stated, start_ns: f64, period_ns: f64, cycles: usize, first_cycle: f64) -> Result<(), String> {
    let same = |a: f64, b: f64| (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1.0);
    if !same(stated.start_ns, start_ns) || !same(stated.period_ns, period_ns) || stated.cycles != cycles {
        return Err(format!(
            "the window asked for ({cycles} cycles of {period_ns} ns from {start_ns} ns) differs from the deck's ({} cycles of {} ns from {} ns)",
            stated.cycles, stated.period_ns, stated.start_ns
        ));
    }
    let spice = -stated.first_cycle_integral;
    if first_cycle == 0.0 || !first_cycle.is_finite() || ((first_cycle - spice) / first_cycle).abs() > INTEGRAL_SHARE {
        return Err(format!(
            "the first counted cycle holds {:.4} fC in the waveform and {:.4} fC in the deck's own integral, more than {} % apart; the waveform is of another source or another window",
            first_cycle * 1e15,
            spice * 1e15,
            INTEGRAL_SHARE * 100.0
        ));
    }
    Ok(())
}
