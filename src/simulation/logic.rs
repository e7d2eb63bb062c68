// ============================================================================
// simulation/logic.rs : truth tables, Liberty functions and timing arcs
// ============================================================================

use anyhow::{bail, Result};
use std::collections::BTreeSet;

const MAX_INPUTS: usize = 8;

// ----------------------------------------------------------------------------
// Types
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Level {
    Low,
    High,
    Float,
}

/// rows.len() == 1 << inputs.len(); rows[v][o] is output o for input vector v,
/// where input i is High when bit i of v is set (input 0 is the least significant bit).
#[derive(Debug, Clone, PartialEq)]
pub struct TruthTable {
    pub inputs:  Vec<String>,
    pub outputs: Vec<String>,
    pub rows:    Vec<Vec<Level>>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Sense {
    Positive,
    Negative,
}

#[derive(Debug, Clone, PartialEq)]
pub struct OutputLogic {
    pub name:        String,
    pub function:    String,
    pub three_state: Option<String>,
}

/// An input event: a toggle of `pin` with the other inputs at `side`. `outputs` holds
/// each output that the toggle moves, with the sense in which it moves on the input's
/// rise. A three-state event enables its one output on one toggle and disables it on the
/// other.
#[derive(Debug, Clone, PartialEq)]
pub struct Event {
    pub pin:         String,
    pub side:        Vec<(String, bool)>,
    pub outputs:     Vec<(String, Sense)>,
    pub when:        String,
    pub three_state: Option<ThreeState>,
}

/// The level that a three-state event's output takes when enabled, and whether the
/// input's rise enables it.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct ThreeState {
    pub driven:       bool,
    pub rise_enables: bool,
}

impl ThreeState {
    /// True where the toggle with the input rising (or falling) enables the output.
    pub fn enables(&self, input_rising: bool) -> bool {
        input_rising == self.rise_enables
    }
}

// Key word that marks a three-state event, as in "TE_B:A:three_state"
pub const THREE_STATE_KEY: &str = "three_state";

/// A `when` for reports and keys, "always" where the event has no side inputs.
pub fn when_label(when: &str) -> &str {
    if when.is_empty() { "always" } else { when }
}

/// Liberty timing_type of a timing group.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ArcKind {
    Combinational,
    Enable,
    Disable,
}

impl ArcKind {
    pub fn liberty(&self) -> &'static str {
        match self {
            ArcKind::Combinational => "combinational",
            ArcKind::Enable => "three_state_enable",
            ArcKind::Disable => "three_state_disable",
        }
    }
}

/// Timing group of one pin, output, sense and kind. An enable or disable group takes
/// only the toggles of its events that enable or disable the output.
#[derive(Debug, Clone, PartialEq)]
pub struct TimingGroup {
    pub pin:    String,
    pub output: String,
    pub sense:  Sense,
    pub kind:   ArcKind,
    pub events: Vec<usize>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Logic {
    pub inputs:        Vec<String>,
    pub outputs:       Vec<OutputLogic>,
    pub events:        Vec<Event>,
    pub timing_groups: Vec<TimingGroup>,
    /// True where only the events that a run names are kept
    pub restricted:    bool,
}

impl Sense {
    pub fn liberty(&self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
        }
    }
}

impl Event {
    /// Name of the event on the command line and in reports, such as "B:!A", "A:always" or
    /// "TE_B:A:three_state".
    pub fn key(&self) -> String {
        match self.three_state {
            None => format!("{}:{}", self.pin, when_label(&self.when)),
            Some(_) => format!("{}:{}:{THREE_STATE_KEY}", self.pin, when_label(&self.when)),
        }
    }
}

impl Logic {
    /// The logic with only the events that `keys` name, and the timing groups that still
    /// hold one. Fails when a key names no event, so a misspelt key cannot pass unseen.
    pub fn restricted(&self, keys: &[String]) -> Result<Logic> {
        if let Some(key) = keys.iter().find(|k| !self.events.iter().any(|e| e.key() == **k)) {
            let known: Vec<String> = self.events.iter().map(Event::key).collect();
            bail!("no event {key}; the events are {}", known.join(", "));
        }
        let kept: Vec<usize> = (0..self.events.len()).filter(|&i| keys.contains(&self.events[i].key())).collect();

        // An enable or disable group takes its rising edge from the events that drive the
        // output high and its falling edge from the others, so it needs one of each.
        for group in self.timing_groups.iter().filter(|g| g.kind != ArcKind::Combinational) {
            let levels = |events: &[usize]| -> Vec<bool> {
                let mut found: Vec<bool> = events.iter().filter_map(|&e| self.events[e].three_state.map(|m| m.driven)).collect();
                found.sort();
                found.dedup();
                found
            };
            let named: Vec<usize> = group.events.iter().copied().filter(|e| kept.contains(e)).collect();
            if !named.is_empty() && levels(&named) != levels(&group.events) {
                let missing: Vec<String> = group.events.iter().filter(|e| !kept.contains(e)).map(|&e| self.events[e].key()).collect();
                bail!("the {} group of {} to {} needs an event that drives {} high and one that drives it low; name {} too", group.kind.liberty(), group.pin, group.output, group.output, missing.join(", "));
            }
        }
        let mut restricted = self.clone();
        restricted.restricted = true;
        restricted.events = kept.iter().map(|&i| self.events[i].clone()).collect();
        restricted.timing_groups = self
            .timing_groups
            .iter()
            .filter_map(|group| {
                let events: Vec<usize> =
                    group.events.iter().filter_map(|old| kept.iter().position(|k| k == old)).collect();
                (!events.is_empty()).then(|| TimingGroup { events, ..group.clone() })
            })
            .collect();
        Ok(restricted)
    }
}

impl Level {
    fn driven(self) -> Option<bool> {
        match self {
            Level::Low   => Some(false),
            Level::High  => Some(true),
            Level::Float => None,
        }
    }
}

// ----------------------------------------------------------------------------
// Table helpers
// ----------------------------------------------------------------------------

pub fn table_from(inputs: &[&str], outputs: &[&str], f: impl Fn(&[bool]) -> Vec<Level>) -> TruthTable {
    let width = inputs.len();
    let rows = (0..1usize << width)
        .map(|v| {
            let bits: Vec<bool> = (0..width).map(|i| v >> i & 1 == 1).collect();
            f(&bits)
        })
        .collect();
    TruthTable {
        inputs:  inputs.iter().map(|s| s.to_string()).collect(),
        outputs: outputs.iter().map(|s| s.to_string()).collect(),
        rows,
    }
}

pub fn vector_of(inputs: &[String], assignment: &[(String, bool)]) -> Result<usize> {
    let mut seen = vec![false; inputs.len()];
    let mut vector = 0usize;
    for (pin, level) in assignment {
        let Some(i) = inputs.iter().position(|name| name == pin) else {
            bail!("unknown pin {pin} in assignment (inputs are {})", inputs.join(", "));
        };
        if seen[i] {
            bail!("pin {pin} is given twice in assignment");
        }
        seen[i] = true;
        if *level {
            vector |= 1 << i;
        }
    }
    if let Some(i) = seen.iter().position(|&s| !s) {
        bail!("pin {} is missing from assignment", inputs[i]);
    }
    Ok(vector)
}

fn side_of(inputs: &[String], pin: usize, vector: usize) -> Vec<(String, bool)> {
    inputs
        .iter()
        .enumerate()
        .filter(|&(i, _)| i != pin)
        .map(|(i, name)| (name.clone(), vector >> i & 1 == 1))
        .collect()
}

/// The whole input vector as a Liberty `when`, such as "A&!B" (input 0 first).
pub fn vector_when(inputs: &[String], vector: usize) -> String {
    let levels: Vec<(String, bool)> =
        inputs.iter().enumerate().map(|(i, name)| (name.clone(), vector >> i & 1 == 1)).collect();
    when_of(&levels)
}

fn when_of(side: &[(String, bool)]) -> String {
    side.iter()
        .map(|(name, level)| if *level { name.clone() } else { format!("!{name}") })
        .collect::<Vec<_>>()
        .join("&")
}

fn check_shape(table: &TruthTable) -> Result<()> {
    let width = table.inputs.len();
    if width == 0 {
        bail!("truth table has no inputs");
    }
    if width > MAX_INPUTS {
        bail!("truth table has {width} inputs, at most {MAX_INPUTS} are supported");
    }
    if table.outputs.is_empty() {
        bail!("truth table has no outputs");
    }

    // distinct pin names
    let mut names = BTreeSet::new();
    for name in table.inputs.iter().chain(&table.outputs) {
        if !names.insert(name) {
            bail!("pin {name} appears twice in the truth table");
        }
    }

    // row count and width
    if table.rows.len() != 1 << width {
        bail!(
            "truth table has {} rows, {width} inputs need {}",
            table.rows.len(),
            1usize << width
        );
    }
    for (v, row) in table.rows.iter().enumerate() {
        if row.len() != table.outputs.len() {
            bail!(
                "truth table row {v} has {} levels, expected one per output ({})",
                row.len(),
                table.outputs.len()
            );
        }
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Analysis
// ----------------------------------------------------------------------------

pub fn analyse(table: &TruthTable) -> Result<Logic> {
    check_shape(table)?;
    let inputs = &table.inputs;
    let width = inputs.len();

    // output functions
    let mut outputs = Vec::new();
    for (o, name) in table.outputs.iter().enumerate() {
        let column: Vec<Level> = table.rows.iter().map(|row| row[o]).collect();
        let of = |level| (0..column.len()).filter(|&v| column[v] == level).collect::<Vec<_>>();
        let (high, low, float) = (of(Level::High), of(Level::Low), of(Level::Float));
        if high.is_empty() && low.is_empty() {
            bail!("output {name} is Float in every row");
        }
        if low.is_empty() {
            bail!("output {name} is constant High");
        }
        if high.is_empty() {
            bail!("output {name} is constant Low");
        }
        let function = sop_text(&minimal_cover(width, &high, &float), inputs);
        let three_state = if float.is_empty() {
            None
        } else {
            Some(sop_text(&minimal_cover(width, &float, &[]), inputs))
        };
        outputs.push(OutputLogic { name: name.clone(), function, three_state });
    }

    // input events, and the three-state events that enable and disable an output
    let mut events = Vec::new();
    for (i, pin) in inputs.iter().enumerate() {
        for v in (0..table.rows.len()).filter(|v| v >> i & 1 == 0) {
            let (fall, rise) = (&table.rows[v], &table.rows[v | 1 << i]);
            let side = side_of(inputs, i, v);
            let when = when_of(&side);
            let mut toggled = Vec::new();
            let mut three_state = Vec::new();
            for (o, output) in table.outputs.iter().enumerate() {
                match (fall[o].driven(), rise[o].driven()) {
                    (Some(a), Some(b)) if a != b => {
                        let sense = if b { Sense::Positive } else { Sense::Negative };
                        toggled.push((output.clone(), sense));
                    }
                    (Some(level), None) | (None, Some(level)) => {
                        let mode = ThreeState { driven: level, rise_enables: rise[o] != Level::Float };
                        let rises = if mode.rise_enables { level } else { !level };
                        let sense = if rises { Sense::Positive } else { Sense::Negative };
                        three_state.push(Event {
                            pin:         pin.clone(),
                            side:        side.clone(),
                            outputs:     vec![(output.clone(), sense)],
                            when:        when.clone(),
                            three_state: Some(mode),
                        });
                    }
                    _ => {}
                }
            }
            if !toggled.is_empty() && !three_state.is_empty() {
                bail!("a toggle of {pin} under {} both switches and enables outputs", when_label(&when));
            }
            if three_state.len() > 1 {
                bail!("a toggle of {pin} under {} enables {} outputs, and one is supported", when_label(&when), three_state.len());
            }
            if !toggled.is_empty() {
                events.push(Event { pin: pin.clone(), side, outputs: toggled, when, three_state: None });
            }
            events.extend(three_state);
        }
    }

    // timing groups: by sense for switching events, enable and disable for the others
    let mut timing_groups = Vec::new();
    for pin in inputs {
        for output in &table.outputs {
            for sense in [Sense::Positive, Sense::Negative] {
                let members: Vec<usize> = events
                    .iter()
                    .enumerate()
                    .filter(|(_, e)| &e.pin == pin && e.three_state.is_none() && e.outputs.contains(&(output.clone(), sense)))
                    .map(|(k, _)| k)
                    .collect();
                if !members.is_empty() {
                    timing_groups.push(TimingGroup {
                        pin:    pin.clone(),
                        output: output.clone(),
                        sense,
                        kind:   ArcKind::Combinational,
                        events: members,
                    });
                }
            }
            let members: Vec<usize> = events
                .iter()
                .enumerate()
                .filter(|(_, e)| &e.pin == pin && e.three_state.is_some() && e.outputs[0].0 == *output)
                .map(|(k, _)| k)
                .collect();
            let Some(&first) = members.first() else {
                continue;
            };
            let rise_enables = events[first].three_state.map(|mode| mode.rise_enables);
            if members.iter().any(|&k| events[k].three_state.map(|mode| mode.rise_enables) != rise_enables) {
                bail!("{pin} enables {output} on its rise under some side states and on its fall under others");
            }
            let enable = if rise_enables == Some(true) { Sense::Positive } else { Sense::Negative };
            let disable = if enable == Sense::Positive { Sense::Negative } else { Sense::Positive };
            for (kind, sense) in [(ArcKind::Enable, enable), (ArcKind::Disable, disable)] {
                timing_groups.push(TimingGroup { pin: pin.clone(), output: output.clone(), sense, kind, events: members.clone() });
            }
        }
    }

    Ok(Logic { inputs: inputs.clone(), outputs, events, timing_groups, restricted: false })
}

// ----------------------------------------------------------------------------
// Minimal sum of products
// ----------------------------------------------------------------------------

/// Product term: bits set in `free` are absent literals, `value` holds the
/// levels of the present ones and is zero at the free bits.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
struct Cube {
    free:  usize,
    value: usize,
}

impl Cube {
    fn covers(&self, minterm: usize) -> bool {
        minterm & !self.free == self.value
    }

    fn literals(&self, width: usize) -> usize {
        width - self.free.count_ones() as usize
    }
}

/// Cover cost, compared as fewest terms first, then fewest literals.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
struct Cost {
    terms:    usize,
    literals: usize,
}

fn prime_implicants(on: &[usize], dont_care: &[usize]) -> Vec<Cube> {
    let mut current: BTreeSet<Cube> =
        on.iter().chain(dont_care).map(|&m| Cube { free: 0, value: m }).collect();
    let mut primes = Vec::new();
    while !current.is_empty() {
        let list: Vec<Cube> = current.into_iter().collect();
        let mut merged = vec![false; list.len()];
        let mut next = BTreeSet::new();
        for a in 0..list.len() {
            for b in a + 1..list.len() {
                let diff = list[a].value ^ list[b].value;
                if list[a].free == list[b].free && diff.count_ones() == 1 {
                    next.insert(Cube { free: list[a].free | diff, value: list[a].value & !diff });
                    merged[a] = true;
                    merged[b] = true;
                }
            }
        }
        primes.extend(list.iter().zip(&merged).filter(|(_, &m)| !m).map(|(c, _)| *c));
        current = next;
    }
    primes.sort();
    primes
}

/// Search nodes allowed before the best cover found so far is accepted.
/// Cell functions finish far below this; only dense random functions of
/// eight inputs reach it, and their cover is then correct but possibly
/// not minimal.
const SEARCH_BUDGET: usize = 2_000_000;

struct CoverSearch {
    primes:   Vec<Cube>,
    literals: Vec<usize>,
    covering: Vec<Vec<usize>>,
    covers:   Vec<Vec<usize>>,
    banned:   Vec<bool>,
    nodes:    usize,
    best:     Option<(Cost, Vec<usize>)>,
}

impl CoverSearch {
    fn open(&self, m: usize) -> impl Iterator<Item = usize> + '_ {
        self.covering[m].iter().copied().filter(|&p| !self.banned[p])
    }

    /// Greedy set of uncovered minterms sharing no open prime; each needs
    /// its own term, costing at least its cheapest prime.
    fn lower_bound(&self, uncovered: &[usize]) -> Cost {
        let mut used = vec![false; self.primes.len()];
        let mut bound = Cost { terms: 0, literals: 0 };
        for &m in uncovered {
            if self.open(m).all(|p| !used[p]) {
                self.open(m).for_each(|p| used[p] = true);
                bound.terms += 1;
                bound.literals += self.open(m).map(|p| self.literals[p]).min().unwrap_or(0);
            }
        }
        bound
    }

    fn search(&mut self, count: &mut Vec<usize>, chosen: &mut Vec<usize>, cost: Cost) {
        self.nodes += 1;
        if self.nodes > SEARCH_BUDGET && self.best.is_some() {
            return;
        }

        // uncovered minterms, fewest open primes first
        let mut uncovered: Vec<(usize, usize)> = (0..count.len())
            .filter(|&m| count[m] == 0)
            .map(|m| (self.open(m).count(), m))
            .collect();
        if uncovered.is_empty() {
            if self.best.as_ref().is_none_or(|(best, _)| cost < *best) {
                self.best = Some((cost, chosen.clone()));
            }
            return;
        }
        uncovered.sort();
        let (options, target) = uncovered[0];
        if options == 0 {
            return;
        }

        // lower bound
        let order: Vec<usize> = uncovered.iter().map(|&(_, m)| m).collect();
        let needed = self.lower_bound(&order);
        let bound = Cost { terms: cost.terms + needed.terms, literals: cost.literals + needed.literals };
        if self.best.as_ref().is_some_and(|(best, _)| bound >= *best) {
            return;
        }

        // candidates, widest reach first
        let mut candidates: Vec<(std::cmp::Reverse<usize>, usize, usize)> = self
            .open(target)
            .map(|p| {
                let reach = self.covers[p].iter().filter(|&&m| count[m] == 0).count();
                (std::cmp::Reverse(reach), self.literals[p], p)
            })
            .collect();
        candidates.sort();

        // branch, banning each tried prime from later siblings
        let mut tried = Vec::new();
        for (_, literals, p) in candidates {
            self.covers[p].iter().for_each(|&m| count[m] += 1);
            chosen.push(p);
            let next = Cost { terms: cost.terms + 1, literals: cost.literals + literals };
            self.search(count, chosen, next);
            chosen.pop();
            self.covers[p].iter().for_each(|&m| count[m] -= 1);
            self.banned[p] = true;
            tried.push(p);
        }
        tried.iter().for_each(|&p| self.banned[p] = false);
    }
}

/// Minimum cover of `on` by prime implicants of `on` plus `dont_care`.
fn minimal_cover(width: usize, on: &[usize], dont_care: &[usize]) -> Vec<Cube> {
    let primes: Vec<Cube> = prime_implicants(on, dont_care)
        .into_iter()
        .filter(|c| on.iter().any(|&m| c.covers(m)))
        .collect();
    let literals = primes.iter().map(|c| c.literals(width)).collect();
    let covering = on
        .iter()
        .map(|&m| (0..primes.len()).filter(|&p| primes[p].covers(m)).collect())
        .collect();
    let covers = (0..primes.len())
        .map(|p| (0..on.len()).filter(|&k| primes[p].covers(on[k])).collect())
        .collect();

    let banned = vec![false; primes.len()];
    let mut search = CoverSearch { primes, literals, covering, covers, banned, nodes: 0, best: None };
    search.search(&mut vec![0; on.len()], &mut Vec::new(), Cost { terms: 0, literals: 0 });
    let (_, chosen) = search.best.expect("every minterm is covered by at least one prime");
    chosen.iter().map(|&p| search.primes[p]).collect()
}

/// Liberty text of a cover, terms ordered by their literals in input order
/// with a negated literal before a plain one before an absent one.
fn sop_text(cubes: &[Cube], inputs: &[String]) -> String {
    let key = |c: &Cube| -> Vec<u8> {
        (0..inputs.len())
            .map(|i| match (c.free >> i & 1, c.value >> i & 1) {
                (1, _) => 2,
                (_, v) => v as u8,
            })
            .collect()
    };
    let mut sorted = cubes.to_vec();
    sorted.sort_by_key(key);
    sorted
        .iter()
        .map(|c| {
            let literals: Vec<String> = (0..inputs.len())
                .filter(|&i| c.free >> i & 1 == 0)
                .map(|i| if c.value >> i & 1 == 1 { inputs[i].clone() } else { format!("!{}", inputs[i]) })
                .collect();
            format!("({})", literals.join("&"))
        })
        .collect::<Vec<_>>()
        .join(" | ")
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use Level::{Float, High, Low};

    fn level(b: bool) -> Level {
        if b { High } else { Low }
    }

    fn terms(function: &str) -> Vec<Vec<String>> {
        function
            .split(" | ")
            .map(|t| t.trim_matches(|c| c == '(' || c == ')').split('&').map(str::to_string).collect())
            .collect()
    }

    fn evaluate(function: &str, inputs: &[String], vector: usize) -> bool {
        terms(function).iter().any(|term| {
            term.iter().all(|literal| {
                let (name, want) = match literal.strip_prefix('!') {
                    Some(name) => (name, false),
                    None       => (literal.as_str(), true),
                };
                let i = inputs.iter().position(|n| n == name).unwrap();
                (vector >> i & 1 == 1) == want
            })
        })
    }

    fn assert_function_matches(table: &TruthTable, logic: &Logic) {
        for (o, output) in logic.outputs.iter().enumerate() {
            for (v, row) in table.rows.iter().enumerate() {
                if let Some(want) = row[o].driven() {
                    assert_eq!(evaluate(&output.function, &table.inputs, v), want, "{} at {v}", output.name);
                }
            }
        }
    }

    #[test]
    fn xnor2_function_events_and_groups() {
        let table = table_from(&["A", "B"], &["Y"], |x| vec![level(x[0] == x[1])]);
        let logic = analyse(&table).unwrap();
        assert_eq!(logic.outputs[0].function, "(!A&!B) | (A&B)");
        assert_eq!(logic.outputs[0].three_state, None);

        // each pin toggles Y under both levels of the other: 2 x 2 events
        let seen: Vec<(&str, &str, Sense)> = logic
            .events
            .iter()
            .map(|e| (e.pin.as_str(), e.when.as_str(), e.outputs[0].1))
            .collect();
        assert_eq!(
            seen,
            vec![
                ("A", "!B", Sense::Negative),
                ("A", "B",  Sense::Positive),
                ("B", "!A", Sense::Negative),
                ("B", "A",  Sense::Positive),
            ]
        );
        assert_eq!(logic.timing_groups.len(), 4);
        assert_eq!(logic.timing_groups[0].sense, Sense::Positive);
        assert_eq!(logic.timing_groups[0].events, vec![1]);

        let mut assignment = logic.events[1].side.clone();
        assignment.push(("A".to_string(), true));
        assert_eq!(vector_of(&logic.inputs, &assignment).unwrap(), 3);
    }

    #[test]
    fn restricted_logic_keeps_the_named_events_and_their_groups() {
        let table = table_from(&["A", "B"], &["Y"], |x| vec![level(x[0] == x[1])]);
        let logic = analyse(&table).unwrap();
        let keys: Vec<String> = logic.events.iter().map(Event::key).collect();
        assert_eq!(keys, vec!["A:!B", "A:B", "B:!A", "B:A"]);

        let kept = logic.restricted(&["B:!A".to_string()]).unwrap();
        assert_eq!(kept.events.len(), 1);
        assert_eq!(kept.events[0].key(), "B:!A");
        assert_eq!(kept.timing_groups.len(), 1);
        assert_eq!((kept.timing_groups[0].pin.as_str(), kept.timing_groups[0].sense), ("B", Sense::Negative));
        assert_eq!(kept.timing_groups[0].events, vec![0]);

        // a group keeps the new index of every event it still holds
        let two = logic.restricted(&["B:A".to_string(), "A:!B".to_string()]).unwrap();
        assert_eq!(two.events.iter().map(Event::key).collect::<Vec<_>>(), vec!["A:!B", "B:A"]);
        assert!(two.timing_groups.iter().all(|g| g.events.len() == 1 && two.events[g.events[0]].pin == g.pin));

        let error = logic.restricted(&["B:!A".to_string(), "C:always".to_string()]).unwrap_err().to_string();
        assert!(error.contains("no event C:always") && error.contains("A:!B"), "{error}");
    }

    #[test]
    fn inverter_single_negative_event() {
        let table = table_from(&["A"], &["Y"], |x| vec![level(!x[0])]);
        let logic = analyse(&table).unwrap();
        assert_eq!(logic.outputs[0].function, "(!A)");

        // one pin, no side inputs: 1 event, 1 group
        assert_eq!(logic.events.len(), 1);
        assert_eq!(logic.events[0].when, "");
        assert_eq!(logic.timing_groups.len(), 1);
        assert_eq!(logic.timing_groups[0].sense.liberty(), "negative_unate");
    }

    #[test]
    fn aoi221_events_and_cover() {
        let table = table_from(&["A1", "A2", "B1", "B2", "C1"], &["Y"], |x| {
            vec![level(!((x[0] && x[1]) || (x[2] && x[3]) || x[4]))]
        });
        let logic = analyse(&table).unwrap();

        // A1 needs A2, !C1 and B not both high: 3; C1 needs neither pair high: 3 x 3
        assert_eq!(logic.events.len(), 21);
        for pin in ["A1", "A2", "B1", "B2"] {
            assert_eq!(logic.events.iter().filter(|e| e.pin == pin).count(), 3);
        }
        assert_eq!(logic.events.iter().filter(|e| e.pin == "C1").count(), 9);
        assert!(logic.events.iter().all(|e| e.outputs == vec![("Y".to_string(), Sense::Negative)]));
        assert_eq!(logic.timing_groups.len(), 5);

        let whens: Vec<&str> = logic.events[..3].iter().map(|e| e.when.as_str()).collect();
        assert_eq!(whens, vec!["A2&!B1&!B2&!C1", "A2&B1&!B2&!C1", "A2&!B1&B2&!C1"]);

        // Y = (!A1 | !A2) & (!B1 | !B2) & !C1 expands to 2 x 2 terms of 3 literals
        let function = &logic.outputs[0].function;
        assert_eq!(function, "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)");
        assert!(terms(function).iter().all(|t| t.len() == 3));
        assert_function_matches(&table, &logic);
    }

    /// True where `when` holds for the levels in `assignment`. The syntax is the one that
    /// `when_of` writes: literals joined by `&`, each a pin name with an optional `!`, and the
    /// empty string for an event without side inputs.
    fn when_holds(when: &str, assignment: &[(String, bool)]) -> bool {
        if when.is_empty() {
            return true;
        }
        when.split('&').all(|literal| {
            let (name, want) = match literal.strip_prefix('!') {
                Some(name) => (name, false),
                None       => (literal, true),
            };
            let level = assignment.iter().find(|(pin, _)| pin == name);
            level.unwrap_or_else(|| panic!("`{when}` names {name}, which is not a side input")).1 == want
        })
    }

    /// Events found by toggling each pin under every level of the others, as
    /// (pin, side levels in input order, sense), without `analyse`.
    fn brute_force_events(table: &TruthTable) -> Vec<(String, Vec<bool>, Sense)> {
        let width = table.inputs.len();
        let mut found = Vec::new();
        for (i, pin) in table.inputs.iter().enumerate() {
            for others in 0..1usize << (width - 1) {
                let low = (others & ((1 << i) - 1)) | ((others >> i) << (i + 1));
                let high = low | 1 << i;
                let (before, after) = (table.rows[low][0], table.rows[high][0]);
                if before == after {
                    continue;
                }
                let sense = if after == High { Sense::Positive } else { Sense::Negative };
                let side = (0..width).filter(|&k| k != i).map(|k| low >> k & 1 == 1).collect();
                found.push((pin.clone(), side, sense));
            }
        }
        found.sort_by_key(event_order);
        found
    }

    fn event_order(event: &(String, Vec<bool>, Sense)) -> (String, Vec<bool>, bool) {
        (event.0.clone(), event.1.clone(), event.2 == Sense::Positive)
    }

    /// Checks the events and timing groups of a one-output table against the brute force,
    /// each `when` against every level of the side inputs, and returns the logic.
    fn assert_events_match_brute_force(table: &TruthTable, count: usize) -> Logic {
        let logic = analyse(table).unwrap();
        let expected = brute_force_events(table);
        assert_eq!(expected.len(), count);
        assert_function_matches(table, &logic);

        // side levels that each `when` holds on, over all levels of the side inputs
        let width = table.inputs.len();
        let mut seen = Vec::new();
        for event in &logic.events {
            assert_eq!(event.outputs.len(), 1, "{}", event.key());
            let i = table.inputs.iter().position(|name| *name == event.pin).unwrap();
            let side_names: Vec<&String> = table.inputs.iter().filter(|name| **name != event.pin).collect();
            let holding: Vec<Vec<bool>> = (0..1usize << (width - 1))
                .map(|others| (0..width - 1).map(|k| others >> k & 1 == 1).collect::<Vec<bool>>())
                .filter(|levels| {
                    let assignment: Vec<(String, bool)> =
                        side_names.iter().map(|name| name.to_string()).zip(levels.iter().copied()).collect();
                    when_holds(&event.when, &assignment)
                })
                .collect();
            assert_eq!(holding.len(), 1, "`{}` of {} holds on {} side states", event.when, event.pin, holding.len());
            let levels = holding[0].clone();

            // the side field names the same levels, the toggled pin excluded
            let side: Vec<(String, bool)> =
                side_names.iter().map(|name| name.to_string()).zip(levels.iter().copied()).collect();
            assert_eq!(event.side, side, "{}", event.key());
            assert!(event.side.iter().all(|(name, _)| *name != table.inputs[i]));
            seen.push((event.pin.clone(), levels, event.outputs[0].1));
        }
        seen.sort_by_key(event_order);
        assert_eq!(seen, expected);

        // one group per pin and sense that has an event, holding exactly those events
        let mut pairs: Vec<(String, Sense)> = expected.iter().map(|(pin, _, sense)| (pin.clone(), *sense)).collect();
        pairs.sort_by_key(|(pin, sense)| (pin.clone(), *sense == Sense::Positive));
        pairs.dedup();
        assert_eq!(logic.timing_groups.len(), pairs.len());
        for group in &logic.timing_groups {
            assert!(pairs.contains(&(group.pin.clone(), group.sense)), "{group:?}");
            let members: Vec<usize> = (0..logic.events.len())
                .filter(|&k| logic.events[k].pin == group.pin && logic.events[k].outputs[0].1 == group.sense)
                .collect();
            assert_eq!(group.events, members, "{group:?}");
        }
        logic
    }

    #[test]
    fn when_evaluator_reads_literals_and_the_empty_when() {
        let side = vec![("A".to_string(), true), ("B".to_string(), false)];
        assert!(when_holds("A&!B", &side));
        assert!(!when_holds("!A&!B", &side));
        assert!(!when_holds("A&B", &side));
        assert!(when_holds("", &side));
    }

    #[test]
    #[should_panic(expected = "names C, which is not a side input")]
    fn when_evaluator_rejects_an_unknown_pin() {
        when_holds("A&C", &[("A".to_string(), true), ("B".to_string(), false)]);
    }

    #[test]
    fn a221oi_1_events_against_brute_force() {
        let table = table_from(&["A1", "A2", "B1", "B2", "C1"], &["Y"], |x| {
            vec![level(!((x[0] && x[1]) || (x[2] && x[3]) || x[4]))]
        });
        let logic = assert_events_match_brute_force(&table, 21);
        assert_eq!(logic.events.len(), 21);

        let groups: Vec<(&str, &str)> =
            logic.timing_groups.iter().map(|g| (g.pin.as_str(), g.sense.liberty())).collect();
        assert_eq!(
            groups,
            vec![
                ("A1", "negative_unate"),
                ("A2", "negative_unate"),
                ("B1", "negative_unate"),
                ("B2", "negative_unate"),
                ("C1", "negative_unate"),
            ]
        );
        let sizes: Vec<usize> = logic.timing_groups.iter().map(|g| g.events.len()).collect();
        assert_eq!(sizes, vec![3, 3, 3, 3, 9]);

        // C1 toggles Y exactly while neither AND term is high
        let c1: Vec<&Event> = logic.events.iter().filter(|e| e.pin == "C1").collect();
        for event in &c1 {
            let high = |name: &str| event.side.iter().any(|(pin, level)| pin == name && *level);
            assert!(!(high("A1") && high("A2")) && !(high("B1") && high("B2")), "{}", event.key());
        }
    }

    #[test]
    fn mux2i_2_events_against_brute_force() {
        let table = table_from(&["A0", "A1", "S"], &["Y"], |x| {
            vec![level(!((x[0] && !x[2]) || (x[1] && x[2])))]
        });
        let logic = assert_events_match_brute_force(&table, 6);
        assert_eq!(logic.outputs[0].function, "(!A0&!S) | (!A1&S)");

        let groups: Vec<(&str, &str, usize)> = logic
            .timing_groups
            .iter()
            .map(|g| (g.pin.as_str(), g.sense.liberty(), g.events.len()))
            .collect();
        assert_eq!(
            groups,
            vec![
                ("A0", "negative_unate", 2),
                ("A1", "negative_unate", 2),
                ("S",  "positive_unate", 1),
                ("S",  "negative_unate", 1),
            ]
        );

        // S is non-unate: Y follows S while A0 is high and A1 low, and opposes it otherwise
        let select: Vec<(&str, Sense)> =
            logic.events.iter().filter(|e| e.pin == "S").map(|e| (e.when.as_str(), e.outputs[0].1)).collect();
        assert_eq!(select, vec![("A0&!A1", Sense::Positive), ("!A0&A1", Sense::Negative)]);
    }

    #[test]
    fn full_adder_shared_events() {
        let table = table_from(&["A", "B", "CIN"], &["COUT", "SUM"], |x| {
            let count = x.iter().filter(|&&b| b).count();
            vec![level(count >= 2), level(count % 2 == 1)]
        });
        let logic = analyse(&table).unwrap();
        assert_function_matches(&table, &logic);

        // SUM toggles on all 3 x 4 events; COUT only where the other two differ
        assert_eq!(logic.events.len(), 12);
        assert_eq!(logic.events.iter().filter(|e| e.outputs.len() == 2).count(), 6);

        // SUM both senses per input, COUT positive only: 3 x 2 + 3
        assert_eq!(logic.timing_groups.len(), 9);
        let groups: Vec<(&str, &str, Sense)> = logic
            .timing_groups
            .iter()
            .map(|g| (g.pin.as_str(), g.output.as_str(), g.sense))
            .collect();
        assert_eq!(
            groups[..3],
            [
                ("A", "COUT", Sense::Positive),
                ("A", "SUM",  Sense::Positive),
                ("A", "SUM",  Sense::Negative),
            ]
        );
        assert!(logic.timing_groups.iter().all(|g| g.events.len() == 2));
    }

    #[test]
    fn three_state_buffer_enable_events() {
        let table = table_from(&["A", "TE_B"], &["Z"], |x| vec![if x[1] { Float } else { level(x[0]) }]);
        let logic = analyse(&table).unwrap();
        assert_eq!(logic.outputs[0].function, "(A)");
        assert_eq!(logic.outputs[0].three_state.as_deref(), Some("(TE_B)"));

        // A toggles Z only while enabled: 1 event; TE_B per level of A: 2 three-state events
        assert_eq!(logic.events.len(), 3);
        assert_eq!(logic.events[0].when, "!TE_B");
        assert_eq!(logic.events[0].outputs, vec![("Z".to_string(), Sense::Positive)]);
        assert_eq!(logic.events[0].three_state, None);
        let modes: Vec<(String, bool, bool, Sense)> = logic.events[1..]
            .iter()
            .map(|e| {
                let mode = e.three_state.unwrap();
                (e.key(), mode.driven, mode.rise_enables, e.outputs[0].1)
            })
            .collect();
        // TE_B's rise disables: with A low Z rises toward the pull, with A high it falls
        assert_eq!(
            modes,
            vec![
                ("TE_B:!A:three_state".to_string(), false, false, Sense::Positive),
                ("TE_B:A:three_state".to_string(), true, false, Sense::Negative),
            ]
        );
        assert!(!logic.events[1].three_state.unwrap().enables(true));
        assert!(logic.events[1].three_state.unwrap().enables(false));

        let groups: Vec<(&str, &str, &str, Vec<usize>)> = logic
            .timing_groups
            .iter()
            .map(|g| (g.pin.as_str(), g.kind.liberty(), g.sense.liberty(), g.events.clone()))
            .collect();
        assert_eq!(
            groups,
            vec![
                ("A", "combinational", "positive_unate", vec![0]),
                ("TE_B", "three_state_enable", "negative_unate", vec![1, 2]),
                ("TE_B", "three_state_disable", "positive_unate", vec![1, 2]),
            ]
        );
    }

    #[test]
    fn active_high_enable_gives_positive_enable_group() {
        let table = table_from(&["A", "TE"], &["Z"], |x| vec![if x[1] { level(!x[0]) } else { Float }]);
        let logic = analyse(&table).unwrap();
        assert_eq!(logic.outputs[0].three_state.as_deref(), Some("(!TE)"));
        let groups: Vec<(&str, &str)> = logic.timing_groups[1..].iter().map(|g| (g.kind.liberty(), g.sense.liberty())).collect();
        assert_eq!(groups, vec![("three_state_enable", "positive_unate"), ("three_state_disable", "negative_unate")]);
        assert!(logic.events[1..].iter().all(|e| e.three_state.unwrap().rise_enables));
    }

    #[test]
    fn restricted_keeps_a_three_state_event_and_its_groups() {
        let table = table_from(&["A", "TE_B"], &["Z"], |x| vec![if x[1] { Float } else { level(x[0]) }]);
        let logic = analyse(&table).unwrap();
        let both = ["TE_B:A:three_state".to_string(), "TE_B:!A:three_state".to_string()];
        let kept = logic.restricted(&both).unwrap();
        assert_eq!(kept.events.len(), 2);
        assert_eq!(kept.timing_groups.len(), 2);
        assert!(kept.timing_groups.iter().all(|g| g.events == vec![0, 1]));

        // one of the two would leave each group without a falling or a rising edge
        let error = logic.restricted(&both[..1]).unwrap_err().to_string();
        assert!(error.contains("name TE_B:!A:three_state too"), "{error}");
        assert_eq!(logic.restricted(&["A:!TE_B".to_string()]).unwrap().timing_groups.len(), 1);

        // the key without its mark names no event
        let error = logic.restricted(&["TE_B:A".to_string()]).unwrap_err().to_string();
        assert!(error.contains("TE_B:A:three_state"), "{error}");
    }

    #[test]
    fn eight_inputs_accepted_nine_rejected() {
        let names = ["A", "B", "C", "D", "E", "F", "G", "H", "J"];
        let table = table_from(&names[..8], &["Y"], |x| {
            vec![level(!(x[..4].iter().all(|&b| b) || x[4..].iter().all(|&b| b)))]
        });
        let logic = analyse(&table).unwrap();

        // one low literal from each group of four: 4 x 4 terms of 2 literals
        assert_eq!(terms(&logic.outputs[0].function).len(), 16);
        assert_function_matches(&table, &logic);

        let table = table_from(&names, &["Y"], |x| vec![level(x[0])]);
        let error = analyse(&table).unwrap_err().to_string();
        assert!(error.contains("9 inputs"), "{error}");
    }

    #[test]
    fn cover_drops_consensus_in_both_input_orders() {
        let mux = |s: bool, a0: bool, a1: bool| level(if s { a1 } else { a0 });
        let forward = table_from(&["A0", "A1", "S"], &["Y"], |x| vec![mux(x[2], x[0], x[1])]);
        let reverse = table_from(&["S", "A1", "A0"], &["Y"], |x| vec![mux(x[0], x[2], x[1])]);

        // primes A0&!S, A1&S and consensus A0&A1; the first two cover
        assert_eq!(analyse(&forward).unwrap().outputs[0].function, "(A0&!S) | (A1&S)");
        assert_eq!(analyse(&reverse).unwrap().outputs[0].function, "(!S&A0) | (S&A1)");
    }

    #[test]
    fn cyclic_cover_minimal_in_both_input_orders() {
        // on-set 0,1,2,5,6,7 has six 2-literal primes and two 3-term covers
        let on = [0usize, 1, 2, 5, 6, 7];
        let forward = table_from(&["A", "B", "C"], &["Y"], |x| {
            let v = x.iter().enumerate().map(|(i, &b)| (b as usize) << i).sum::<usize>();
            vec![level(on.contains(&v))]
        });
        let reverse = table_from(&["C", "B", "A"], &["Y"], |x| {
            let v = x.iter().rev().enumerate().map(|(i, &b)| (b as usize) << i).sum::<usize>();
            vec![level(on.contains(&v))]
        });
        for table in [forward, reverse] {
            let logic = analyse(&table).unwrap();
            let cover = terms(&logic.outputs[0].function);
            assert_eq!(cover.len(), 3);
            assert!(cover.iter().all(|t| t.len() == 2));
            assert_function_matches(&table, &logic);
        }
    }

    #[test]
    fn row_count_not_power_of_two() {
        let mut table = table_from(&["A", "B"], &["Y"], |x| vec![level(x[0] && x[1])]);
        table.rows.pop();
        let error = analyse(&table).unwrap_err().to_string();
        assert!(error.contains("3 rows"), "{error}");

        let mut table = table_from(&["A", "B"], &["Y"], |x| vec![level(x[0] && x[1])]);
        table.rows[2].push(Low);
        let error = analyse(&table).unwrap_err().to_string();
        assert!(error.contains("row 2"), "{error}");
    }

    #[test]
    fn constant_output_rejected() {
        let table = table_from(&["A"], &["Y"], |_| vec![High]);
        let error = analyse(&table).unwrap_err().to_string();
        assert!(error.contains("Y is constant High"), "{error}");
    }

    #[test]
    fn always_float_output_rejected() {
        let table = table_from(&["A"], &["Y", "Z"], |x| vec![level(x[0]), Float]);
        let error = analyse(&table).unwrap_err().to_string();
        assert!(error.contains("Z is Float in every row"), "{error}");
    }

    #[test]
    fn vector_of_unknown_pin_rejected() {
        let inputs = vec!["A".to_string(), "B".to_string()];
        let assignment = vec![("A".to_string(), true), ("C".to_string(), false)];
        let error = vector_of(&inputs, &assignment).unwrap_err().to_string();
        assert!(error.contains("unknown pin C"), "{error}");

        let error = vector_of(&inputs, &assignment[..1]).unwrap_err().to_string();
        assert!(error.contains("B is missing"), "{error}");
    }
}
