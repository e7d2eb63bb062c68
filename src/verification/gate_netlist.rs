// ============================================================================
// verification/gate_netlist.rs : mapped Verilog netlist and its logic
// ============================================================================

use crate::kit::liberty_reader::Group;
use crate::verification::written::WrittenLibrary;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};

// ----------------------------------------------------------------------------
// Structural Verilog
// ----------------------------------------------------------------------------

/// One cell instance with its pin connections in the order written.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub pins: Vec<(String, String)>,
    pub line: usize,
}

/// A flat netlist of cell instances. Ports are listed one bit each, as `name` or
/// `name[index]`, in the order of the module header and then of ascending index.
#[derive(Debug, Clone, PartialEq)]
pub struct Netlist {
    pub top: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub instances: Vec<Instance>,
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Number(i64),
    Symbol(char),
}

#[derive(Debug, Clone, PartialEq)]
struct Lexed {
    token: Token,
    line: usize,
}

fn describe(token: &Token) -> String {
    match token {
        Token::Word(word) => format!("`{word}`"),
        Token::Number(number) => format!("`{number}`"),
        Token::Symbol(symbol) => format!("`{symbol}`"),
    }
}

/// Tokens of the subset that `write_verilog -noattr` writes for a mapped design.
fn lex(text: &str) -> Result<Vec<Lexed>> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut line = 1;
    let mut at = 0;
    while at < chars.len() {
        let c = chars[at];
        let next = chars.get(at + 1).copied();
        if c == '\n' {
            line += 1;
            at += 1;
        } else if c.is_whitespace() {
            at += 1;
        } else if c == '/' && next == Some('/') {
            while at < chars.len() && chars[at] != '\n' {
                at += 1;
            }
        } else if c == '/' && next == Some('*') {
            let opened = line;
            at += 2;
            loop {
                match (chars.get(at), chars.get(at + 1)) {
                    (Some('*'), Some('/')) => break,
                    (Some(inside), _) => {
                        if *inside == '\n' {
                            line += 1;
                        }
                        at += 1;
                    }
                    (None, _) => bail!("line {opened}: comment is not closed"),
                }
            }
            at += 2;
        } else if c == '(' && next == Some('*') {
            bail!("line {line}: attribute found, and the netlist must be written with write_verilog -noattr");
        } else if c == '\\' {
            bail!("line {line}: escaped identifier found, which the reader does not take");
        } else if c.is_ascii_alphabetic() || c == '_' {
            let start = at;
            while at < chars.len() && (chars[at].is_ascii_alphanumeric() || chars[at] == '_' || chars[at] == '$') {
                at += 1;
            }
            tokens.push(Lexed { token: Token::Word(chars[start..at].iter().collect()), line });
        } else if c.is_ascii_digit() {
            let start = at;
            while at < chars.len() && chars[at].is_ascii_digit() {
                at += 1;
            }
            let digits: String = chars[start..at].iter().collect();
            if at < chars.len() && (chars[at] == '\'' || chars[at].is_ascii_alphabetic()) {
                bail!("line {line}: constant or malformed number after `{digits}`");
            }
            let number = digits.parse::<i64>().map_err(|_| anyhow!("line {line}: number `{digits}` is out of range"))?;
            tokens.push(Lexed { token: Token::Number(number), line });
        } else if "()[]:;,.=".contains(c) {
            tokens.push(Lexed { token: Token::Symbol(c), line });
            at += 1;
        } else {
            bail!("line {line}: unexpected character `{c}`");
        }
    }
    Ok(tokens)
}

struct Parser {
    tokens: Vec<Lexed>,
    at: usize,
}

impl Parser {
    fn line(&self) -> usize {
        self.tokens.get(self.at).or(self.tokens.last()).map_or(1, |t| t.line)
    }

    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at).map(|t| &t.token)
    }

    fn next(&mut self, what: &str) -> Result<Token> {
        let token = self.tokens.get(self.at).ok_or_else(|| anyhow!("line {}: netlist ends where {what} was expected", self.line()))?;
        self.at += 1;
        Ok(token.token.clone())
    }

    fn word(&mut self, what: &str) -> Result<String> {
        let line = self.line();
        match self.next(what)? {
            Token::Word(word) => Ok(word),
            other => bail!("line {line}: {what} expected, found {}", describe(&other)),
        }
    }

    fn number(&mut self, what: &str) -> Result<i64> {
        let line = self.line();
        match self.next(what)? {
            Token::Number(number) => Ok(number),
            other => bail!("line {line}: {what} expected, found {}", describe(&other)),
        }
    }

    fn symbol(&mut self, symbol: char) -> Result<()> {
        let line = self.line();
        match self.next(&format!("`{symbol}`"))? {
            Token::Symbol(found) if found == symbol => Ok(()),
            other => bail!("line {line}: `{symbol}` expected, found {}", describe(&other)),
        }
    }

    fn accept(&mut self, symbol: char) -> bool {
        if self.peek() == Some(&Token::Symbol(symbol)) {
            self.at += 1;
            true
        } else {
            false
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Direction {
    Input,
    Output,
}

#[derive(Debug, Clone, PartialEq)]
struct Declaration {
    range: Option<(i64, i64)>,
    direction: Option<Direction>,
    line: usize,
}

impl Declaration {
    /// Bit names in ascending index.
    fn bits(&self, name: &str) -> Vec<String> {
        match self.range {
            None => vec![name.to_string()],
            Some((left, right)) => (left.min(right)..=left.max(right)).map(|index| format!("{name}[{index}]")).collect(),
        }
    }
}

/// Reads the one module of a mapped netlist. Anything outside the subset fails with
/// its line: attributes, escaped names, constants, assign statements, positional or
/// empty connections, undeclared nets and a second module.
pub fn read_netlist(text: &str) -> Result<Netlist> {
    let mut parser = Parser { tokens: lex(text)?, at: 0 };
    let keyword = parser.word("`module`")?;
    if keyword != "module" {
        bail!("line {}: `module` expected, found `{keyword}`", parser.tokens[0].line);
    }
    let top = parser.word("module name")?;

    // header ports
    let mut ports = Vec::new();
    parser.symbol('(')?;
    if !parser.accept(')') {
        loop {
            ports.push(parser.word("port name")?);
            if parser.accept(')') {
                break;
            }
            parser.symbol(',')?;
        }
    }
    parser.symbol(';')?;

    let mut declarations: BTreeMap<String, Declaration> = BTreeMap::new();
    let mut instances: Vec<Instance> = Vec::new();
    loop {
        let line = parser.line();
        let word = parser.word("a declaration, an instance or `endmodule`")?;
        match word.as_str() {
            "endmodule" => break,
            "input" | "output" | "wire" => declare(&mut parser, &word, line, &mut declarations)?,
            "assign" => bail!("line {line}: assign statements are not taken, only cell instances"),
            "module" => bail!("line {line}: module inside module {top}"),
            "inout" | "reg" | "always" | "initial" | "parameter" | "localparam" | "supply0" | "supply1" => {
                bail!("line {line}: `{word}` is not part of a mapped netlist")
            }
            _ => {
                let instance = read_instance(&mut parser, word, line, &declarations)?;
                if instances.iter().any(|other| other.name == instance.name) {
                    bail!("line {line}: instance {} is written twice", instance.name);
                }
                instances.push(instance);
            }
        }
    }
    if let Some(extra) = parser.tokens.get(parser.at) {
        bail!("line {}: text after endmodule; the reader takes one module", extra.line);
    }

    // ports against their declarations
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    let listed: BTreeSet<&String> = ports.iter().collect();
    if listed.len() != ports.len() {
        bail!("module {top} lists a port twice");
    }
    for port in &ports {
        let declaration = declarations.get(port).ok_or_else(|| anyhow!("port {port} of module {top} is not declared"))?;
        match declaration.direction {
            Some(Direction::Input) => inputs.extend(declaration.bits(port)),
            Some(Direction::Output) => outputs.extend(declaration.bits(port)),
            None => bail!("line {}: port {port} is declared without a direction", declaration.line),
        }
    }
    for (name, declaration) in &declarations {
        if declaration.direction.is_some() && !listed.contains(name) {
            bail!("line {}: {name} has a direction and is not a port of {top}", declaration.line);
        }
    }
    Ok(Netlist { top, inputs, outputs, instances })
}

fn declare(parser: &mut Parser, keyword: &str, line: usize, declarations: &mut BTreeMap<String, Declaration>) -> Result<()> {
    let range = if parser.accept('[') {
        let left = parser.number("range bound")?;
        parser.symbol(':')?;
        let right = parser.number("range bound")?;
        parser.symbol(']')?;
        Some((left, right))
    } else {
        None
    };
    let direction = match keyword {
        "input" => Some(Direction::Input),
        "output" => Some(Direction::Output),
        _ => None,
    };
    loop {
        let name = parser.word("net name")?;
        match declarations.get_mut(&name) {
            None => {
                declarations.insert(name, Declaration { range, direction, line });
            }
            Some(known) => {
                if known.range != range {
                    bail!("line {line}: {name} is declared again with another range");
                }
                match (known.direction, direction) {
                    (Some(_), Some(_)) => bail!("line {line}: {name} has two directions"),
                    (None, Some(_)) => known.direction = direction,
                    (_, None) if keyword == "wire" && known.direction.is_none() => bail!("line {line}: wire {name} is declared twice"),
                    _ => {}
                }
            }
        }
        if parser.accept(';') {
            return Ok(());
        }
        parser.symbol(',')?;
    }
}

fn read_instance(parser: &mut Parser, cell: String, line: usize, declarations: &BTreeMap<String, Declaration>) -> Result<Instance> {
    let name = parser.word("instance name")?;
    parser.symbol('(')?;
    let mut pins: Vec<(String, String)> = Vec::new();
    if !parser.accept(')') {
        loop {
            if parser.peek() != Some(&Token::Symbol('.')) {
                bail!("line {}: instance {name} connects by position; only named connections are taken", parser.line());
            }
            parser.symbol('.')?;
            let pin = parser.word("pin name")?;
            parser.symbol('(')?;
            if parser.accept(')') {
                bail!("line {}: pin {pin} of instance {name} is left unconnected", parser.line());
            }
            let net = net_reference(parser, declarations)?;
            parser.symbol(')')?;
            if pins.iter().any(|(known, _)| *known == pin) {
                bail!("line {}: pin {pin} of instance {name} is connected twice", parser.line());
            }
            pins.push((pin, net));
            if parser.accept(')') {
                break;
            }
            parser.symbol(',')?;
        }
    }
    parser.symbol(';')?;
    Ok(Instance { name, cell, pins, line })
}

/// `name` of a scalar net or `name[index]` of one bit of a vector.
fn net_reference(parser: &mut Parser, declarations: &BTreeMap<String, Declaration>) -> Result<String> {
    let line = parser.line();
    let name = parser.word("net name")?;
    let declaration = declarations.get(&name).ok_or_else(|| anyhow!("line {line}: net {name} is not declared"))?;
    let index = if parser.accept('[') {
        let index = parser.number("bit index")?;
        parser.symbol(']')?;
        Some(index)
    } else {
        None
    };
    match (declaration.range, index) {
        (None, None) => Ok(name),
        (Some((left, right)), Some(index)) if index >= left.min(right) && index <= left.max(right) => Ok(format!("{name}[{index}]")),
        (Some(_), Some(index)) => bail!("line {line}: bit {index} of {name} is outside its range"),
        (Some(_), None) => bail!("line {line}: vector {name} is connected whole to a one-bit pin"),
        (None, Some(_)) => bail!("line {line}: scalar {name} is indexed"),
    }
}

// ----------------------------------------------------------------------------
// Liberty functions
// ----------------------------------------------------------------------------

/// A pin function: `!` and postfix `'` invert, then `^`, then `&` or `*`, then `|` or `+`.
#[derive(Debug, Clone, PartialEq)]
pub enum Expression {
    Pin(String),
    Constant(bool),
    Not(Box<Expression>),
    And(Box<Expression>, Box<Expression>),
    Or(Box<Expression>, Box<Expression>),
    Xor(Box<Expression>, Box<Expression>),
}

impl Expression {
    pub fn parse(text: &str) -> Result<Expression> {
        let tokens = function_tokens(text)?;
        let mut at = 0;
        let expression = parse_or(&tokens, &mut at)?;
        if at != tokens.len() {
            bail!("function \"{text}\": unexpected `{}`", tokens[at]);
        }
        Ok(expression)
    }

    pub fn evaluate(&self, value: &dyn Fn(&str) -> bool) -> bool {
        match self {
            Expression::Pin(pin) => value(pin),
            Expression::Constant(level) => *level,
            Expression::Not(inner) => !inner.evaluate(value),
            Expression::And(left, right) => left.evaluate(value) && right.evaluate(value),
            Expression::Or(left, right) => left.evaluate(value) || right.evaluate(value),
            Expression::Xor(left, right) => left.evaluate(value) != right.evaluate(value),
        }
    }

    pub fn pins(&self) -> BTreeSet<String> {
        let mut pins = BTreeSet::new();
        self.collect(&mut pins);
        pins
    }

    fn collect(&self, pins: &mut BTreeSet<String>) {
        match self {
            Expression::Pin(pin) => {
                pins.insert(pin.clone());
            }
            Expression::Constant(_) => {}
            Expression::Not(inner) => inner.collect(pins),
            Expression::And(left, right) | Expression::Or(left, right) | Expression::Xor(left, right) => {
                left.collect(pins);
                right.collect(pins);
            }
        }
    }
}

fn function_tokens(text: &str) -> Result<Vec<String>> {
    let mut tokens = Vec::new();
    let chars: Vec<char> = text.chars().collect();
    let mut at = 0;
    while at < chars.len() {
        let c = chars[at];
        if c.is_whitespace() {
            at += 1;
        } else if c.is_ascii_alphanumeric() || c == '_' {
            let start = at;
            while at < chars.len() && (chars[at].is_ascii_alphanumeric() || chars[at] == '_') {
                at += 1;
            }
            tokens.push(chars[start..at].iter().collect());
        } else if "!'^&*|+()".contains(c) {
            tokens.push(c.to_string());
            at += 1;
        } else {
            bail!("function \"{text}\": unexpected character `{c}`");
        }
    }
    if tokens.is_empty() {
        bail!("function is empty");
    }
    Ok(tokens)
}

fn parse_or(tokens: &[String], at: &mut usize) -> Result<Expression> {
    let mut left = parse_and(tokens, at)?;
    while matches!(tokens.get(*at).map(String::as_str), Some("|" | "+")) {
        *at += 1;
        left = Expression::Or(Box::new(left), Box::new(parse_and(tokens, at)?));
    }
    Ok(left)
}

fn parse_and(tokens: &[String], at: &mut usize) -> Result<Expression> {
    let mut left = parse_xor(tokens, at)?;
    while matches!(tokens.get(*at).map(String::as_str), Some("&" | "*")) {
        *at += 1;
        left = Expression::And(Box::new(left), Box::new(parse_xor(tokens, at)?));
    }
    Ok(left)
}

fn parse_xor(tokens: &[String], at: &mut usize) -> Result<Expression> {
    let mut left = parse_unary(tokens, at)?;
    while tokens.get(*at).map(String::as_str) == Some("^") {
        *at += 1;
        left = Expression::Xor(Box::new(left), Box::new(parse_unary(tokens, at)?));
    }
    Ok(left)
}

fn parse_unary(tokens: &[String], at: &mut usize) -> Result<Expression> {
    let token = tokens.get(*at).ok_or_else(|| anyhow!("function ends where a pin was expected"))?;
    *at += 1;
    let mut expression = match token.as_str() {
        "!" => return Ok(Expression::Not(Box::new(parse_unary(tokens, at)?))),
        "(" => {
            let inner = parse_or(tokens, at)?;
            if tokens.get(*at).map(String::as_str) != Some(")") {
                bail!("function has an unclosed parenthesis");
            }
            *at += 1;
            inner
        }
        "0" => Expression::Constant(false),
        "1" => Expression::Constant(true),
        word if word.starts_with(|c: char| c.is_ascii_alphabetic() || c == '_') => Expression::Pin(word.to_string()),
        other => bail!("function has `{other}` where a pin was expected"),
    };
    while tokens.get(*at).map(String::as_str) == Some("'") {
        *at += 1;
        expression = Expression::Not(Box::new(expression));
    }
    Ok(expression)
}

// ----------------------------------------------------------------------------
// Cells of the written library
// ----------------------------------------------------------------------------

/// An output pin of a library cell, its function and, where the output is three-state, the
/// condition that disables it.
#[derive(Debug, Clone, PartialEq)]
pub struct OutputLogic {
    pub pin: String,
    pub function: Expression,
    pub three_state: Option<Expression>,
}

/// The input pins and the output pins with their functions of a library cell.
#[derive(Debug, Clone, PartialEq)]
pub struct CellLogic {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<OutputLogic>,
}

impl CellLogic {
    fn has_pin(&self, pin: &str) -> bool {
        self.inputs.iter().any(|input| input == pin) || self.outputs.iter().any(|output| output.pin == pin)
    }
}

pub fn cell_logic(library: &WrittenLibrary, cell: &str) -> Result<CellLogic> {
    let group = library
        .root
        .groups("cell")
        .find(|group| group.name() == Some(cell))
        .ok_or_else(|| anyhow!("the written library holds no cell {cell}"))?;
    logic_of_group(group).with_context(|| format!("cell {cell} of the written library"))
}

fn logic_of_group(group: &Group) -> Result<CellLogic> {
    let name = group.name().unwrap_or_default().to_string();
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for pin in group.groups("pin") {
        let pin_name = pin.name().ok_or_else(|| anyhow!("line {}: pin without a name", pin.line))?.to_string();
        match pin.text("direction")? {
            "input" => inputs.push(pin_name),
            "output" => outputs.push((pin_name, pin)),
            other => bail!("line {}: pin {pin_name} has direction {other}, which the check does not take", pin.line),
        }
    }
    if outputs.is_empty() {
        bail!("no output pin");
    }
    let mut logic = Vec::new();
    for (output, pin) in outputs {
        let function = Expression::parse(pin.text("function")?).with_context(|| format!("line {}: pin {output}", pin.line))?;
        let three_state = match pin.attribute("three_state") {
            None => None,
            Some(_) => Some(Expression::parse(pin.text("three_state")?).with_context(|| format!("line {}: three_state of {output}", pin.line))?),
        };
        for used in function.pins().into_iter().chain(three_state.iter().flat_map(Expression::pins)) {
            if !inputs.contains(&used) {
                bail!("line {}: the function of {output} names {used}, which is not an input pin", pin.line);
            }
        }
        logic.push(OutputLogic { pin: output, function, three_state });
    }
    Ok(CellLogic { name, inputs, outputs: logic })
}

// ----------------------------------------------------------------------------
// Bound design
// ----------------------------------------------------------------------------

/// An output pin of an instance on its net.
#[derive(Debug, Clone, PartialEq)]
pub struct GateOutput {
    pub pin: String,
    pub net: usize,
    function: Expression,
    three_state: Option<Expression>,
}

impl GateOutput {
    pub fn is_three_state(&self) -> bool {
        self.three_state.is_some()
    }
}

/// One instance bound to its cell, with its pins on net indices.
#[derive(Debug, Clone, PartialEq)]
pub struct Gate {
    pub instance: String,
    pub cell: String,
    pub inputs: Vec<(String, usize)>,
    pub outputs: Vec<GateOutput>,
}

impl Gate {
    fn level_of(&self, levels: &[bool], pin: &str) -> bool {
        let (_, net) = self.inputs.iter().find(|(name, _)| name == pin).expect("function pins are input pins");
        levels[*net]
    }

    pub fn evaluate(&self, output: &GateOutput, levels: &[bool]) -> bool {
        output.function.evaluate(&|pin: &str| self.level_of(levels, pin))
    }

    /// False where the output is three-state and disabled; an output that is always driven
    /// is always enabled.
    pub fn enabled(&self, output: &GateOutput, levels: &[bool]) -> bool {
        !output.three_state.as_ref().is_some_and(|disabled| disabled.evaluate(&|pin: &str| self.level_of(levels, pin)))
    }

    /// True where any output of the gate is three-state.
    pub fn is_three_state(&self) -> bool {
        self.outputs.iter().any(|output| output.three_state.is_some())
    }

    /// True where `pin` is an input of an output's function, the data of a three-state gate.
    pub fn drives_with(&self, pin: &str) -> bool {
        self.outputs.iter().any(|output| output.function.pins().contains(pin))
    }
}

/// A netlist bound to the library: every net once, the gates in an order where each
/// gate follows the gates that drive it.
#[derive(Debug, Clone, PartialEq)]
pub struct Design {
    pub top: String,
    pub nets: Vec<String>,
    pub inputs: Vec<usize>,
    pub outputs: Vec<usize>,
    pub gates: Vec<Gate>,
}

impl Design {
    pub fn bind(netlist: &Netlist, cells: &[CellLogic]) -> Result<Design> {
        let mut nets: Vec<String> = Vec::new();
        let index_of = |net: &str, nets: &mut Vec<String>| -> usize {
            match nets.iter().position(|known| known == net) {
                Some(index) => index,
                None => {
                    nets.push(net.to_string());
                    nets.len() - 1
                }
            }
        };
        let inputs: Vec<usize> = netlist.inputs.iter().map(|net| index_of(net, &mut nets)).collect();
        let outputs: Vec<usize> = netlist.outputs.iter().map(|net| index_of(net, &mut nets)).collect();

        let mut gates = Vec::new();
        for instance in &netlist.instances {
            let cell = cells
                .iter()
                .find(|cell| cell.name == instance.cell)
                .ok_or_else(|| anyhow!("line {}: instance {} is of cell {}, which the written library does not hold", instance.line, instance.name, instance.cell))?;
            let mut connected = Vec::new();
            for (pin, net) in &instance.pins {
                if !cell.has_pin(pin) {
                    bail!("line {}: instance {} connects pin {pin}, which {} does not have", instance.line, instance.name, cell.name);
                }
                connected.push((pin.clone(), index_of(net, &mut nets)));
            }
            let net_of = |pin: &str| -> Result<usize> {
                connected
                    .iter()
                    .find(|(name, _)| name == pin)
                    .map(|(_, net)| *net)
                    .ok_or_else(|| anyhow!("line {}: pin {pin} of instance {} is not connected", instance.line, instance.name))
            };
            let gate_inputs = cell.inputs.iter().map(|pin| Ok((pin.clone(), net_of(pin)?))).collect::<Result<Vec<_>>>()?;
            let gate_outputs = cell
                .outputs
                .iter()
                .map(|output| {
                    Ok(GateOutput {
                        pin: output.pin.clone(),
                        net: net_of(&output.pin)?,
                        function: output.function.clone(),
                        three_state: output.three_state.clone(),
                    })
                })
                .collect::<Result<Vec<_>>>()?;
            gates.push(Gate { instance: instance.name.clone(), cell: cell.name.clone(), inputs: gate_inputs, outputs: gate_outputs });
        }

        // one driver per net
        let mut driver: Vec<Option<String>> = vec![None; nets.len()];
        for &input in &inputs {
            driver[input] = Some(format!("input port {}", nets[input]));
        }
        for gate in &gates {
            for output in &gate.outputs {
                if let Some(other) = &driver[output.net] {
                    bail!("net {} is driven by instance {} and by {other}", nets[output.net], gate.instance);
                }
                driver[output.net] = Some(format!("instance {}", gate.instance));
            }
        }
        for gate in &gates {
            for (pin, net) in &gate.inputs {
                if driver[*net].is_none() {
                    bail!("net {} at pin {pin} of instance {} has no driver", nets[*net], gate.instance);
                }
            }
        }
        for &output in &outputs {
            if driver[output].is_none() {
                bail!("output port {} has no driver", nets[output]);
            }
            if inputs.contains(&output) {
                bail!("net {} is both an input and an output port", nets[output]);
            }
        }

        let gates = levelized(gates, &nets)?;
        Ok(Design { top: netlist.top.clone(), nets, inputs, outputs, gates })
    }

    /// Levels of every net after the inputs take `inputs`, in the order of `self.inputs`. A
    /// disabled three-state output keeps its level in `held`, the charge on its net.
    pub fn settle_from(&self, inputs: &[bool], held: &[bool]) -> Vec<bool> {
        let mut levels = held.to_vec();
        for (net, level) in self.inputs.iter().zip(inputs) {
            levels[*net] = *level;
        }
        for gate in &self.gates {
            for output in &gate.outputs {
                if gate.enabled(output, &levels) {
                    levels[output.net] = gate.evaluate(output, &levels);
                }
            }
        }
        levels
    }

    /// Every net that a gate drives, with its gate, in the gate order and then the
    /// order of the cell's output pins.
    pub fn driven(&self) -> Vec<(&Gate, &GateOutput)> {
        self.gates.iter().flat_map(|gate| gate.outputs.iter().map(move |output| (gate, output))).collect()
    }

    /// Levels of every net from rest, where a disabled output sits low; see `floating`.
    pub fn settle(&self, inputs: &[bool]) -> Vec<bool> {
        self.settle_from(inputs, &vec![false; self.nets.len()])
    }

    /// Nets whose driver is a disabled three-state output at `levels`.
    pub fn floating(&self, levels: &[bool]) -> Vec<usize> {
        self.driven().into_iter().filter(|(gate, output)| !gate.enabled(output, levels)).map(|(_, output)| output.net).collect()
    }
}

/// Gates sorted so that every gate comes after the drivers of its inputs.
fn levelized(gates: Vec<Gate>, nets: &[String]) -> Result<Vec<Gate>> {
    let mut ready = vec![true; nets.len()];
    for output in gates.iter().flat_map(|gate| &gate.outputs) {
        ready[output.net] = false;
    }
    let mut pending = gates;
    let mut sorted = Vec::new();
    while !pending.is_empty() {
        let (now, later): (Vec<Gate>, Vec<Gate>) = pending.into_iter().partition(|gate| gate.inputs.iter().all(|(_, net)| ready[*net]));
        if now.is_empty() {
            let names: Vec<&str> = later.iter().map(|gate| gate.instance.as_str()).collect();
            bail!("combinational loop through instances {}", names.join(", "));
        }
        for output in now.iter().flat_map(|gate| &gate.outputs) {
            ready[output.net] = true;
        }
        sorted.extend(now);
        pending = later;
    }
    Ok(sorted)
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = r#"/* Generated by Yosys */

module demo(a, b, y);
  input [1:0] a;
  wire [1:0] a;
  input b;
  wire b;
  output y;
  wire y;
  wire _0_;
  sky130_fd_sc_hd__xnor2_1 _1_ (
    .A(a[0]),
    .B(a[1]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(_0_),
    .B(b),
    .Y(y)
  );
endmodule
"#;

    fn cells() -> Vec<CellLogic> {
        let cell = |name: &str, inputs: &[&str], function: &str| CellLogic {
            name: name.to_string(),
            inputs: inputs.iter().map(|pin| pin.to_string()).collect(),
            outputs: vec![OutputLogic { pin: "Y".to_string(), function: Expression::parse(function).unwrap(), three_state: None }],
        };
        vec![
            cell("sky130_fd_sc_hd__xnor2_1", &["A", "B"], "(!A&!B) | (A&B)"),
            cell("sky130_fd_sc_hd__nand2_1", &["A", "B"], "(!A) | (!B)"),
        ]
    }

    #[test]
    fn small_netlist_reads_and_binds() {
        let netlist = read_netlist(SMALL).unwrap();
        assert_eq!(netlist.top, "demo");
        assert_eq!(netlist.inputs, ["a[0]", "a[1]", "b"]);
        assert_eq!(netlist.outputs, ["y"]);
        assert_eq!(netlist.instances.len(), 2);
        assert_eq!(netlist.instances[1].pins[1], ("B".to_string(), "b".to_string()));

        let design = Design::bind(&netlist, &cells()).unwrap();
        assert_eq!(design.gates.iter().map(|g| g.instance.as_str()).collect::<Vec<_>>(), ["_1_", "_2_"]);
        let y = design.outputs[0];
        for a0 in [false, true] {
            for a1 in [false, true] {
                for b in [false, true] {
                    let levels = design.settle(&[a0, a1, b]);
                    assert_eq!(levels[y], !((a0 == a1) && b), "{a0} {a1} {b}");
                }
            }
        }
    }

    #[test]
    fn gates_are_sorted_by_their_drivers() {
        let mut netlist = read_netlist(SMALL).unwrap();
        netlist.instances.reverse();
        let design = Design::bind(&netlist, &cells()).unwrap();
        assert_eq!(design.gates[0].instance, "_1_");
    }

    #[test]
    fn garbled_netlists_fail() {
        let cases = [
            (SMALL.replace(".B(b),", ".B(1'h0),"), "constant"),
            (SMALL.replace(".B(b),", ".B(c),"), "not declared"),
            (SMALL.replace(".B(b),", ".B(),"), "unconnected"),
            (SMALL.replace(".B(b),", "b,"), "by position"),
            (SMALL.replace(".A(a[0]),", ".A(a[2]),"), "outside its range"),
            (SMALL.replace(".A(a[0]),", ".A(a),"), "connected whole"),
            (SMALL.replace("endmodule", ""), "ends where"),
            (SMALL.replace("  wire _0_;\n", ""), "_0_ is not declared"),
            (SMALL.replace(");\n  sky130_fd_sc_hd__nand2_1", ")\n  sky130_fd_sc_hd__nand2_1"), "`;` expected"),
            (SMALL.replace("wire y;", "wire y;\n  assign y = b;"), "assign"),
            (SMALL.replace("wire y;", "(* keep *) wire y;"), "-noattr"),
            (SMALL.replace("wire _0_;", "wire \\_0_ ;"), "escaped"),
            (format!("{SMALL}module other(a);\nendmodule\n"), "one module"),
            (SMALL.replace("/* Generated by Yosys */", "/* Generated by Yosys"), "not closed"),
            (SMALL.replace(".Y(y)", ".Y(y) @"), "unexpected character"),
            (SMALL.replace("input b;", "input b;\n  input b;"), "two directions"),
            (SMALL.replace("wire [1:0] a;", "wire [2:0] a;"), "another range"),
            (SMALL.replace("module demo(a, b, y);", "module demo(a, b, y, z);"), "z of module demo is not declared"),
            (SMALL.replace(".B(b),\n", ".B(b),\n.B(b),\n"), "connected twice"),
        ];
        for (text, says) in cases {
            let error = read_netlist(&text).unwrap_err().to_string();
            assert!(error.contains(says), "{says}: {error}");
        }
    }

    #[test]
    fn netlists_that_do_not_bind_fail() {
        let cases = [
            (SMALL.replace("nand2_1", "nand3_1"), "does not hold"),
            (SMALL.replace(".B(b),", ".B(b),\n    .C(b),"), "pin C"),
            (SMALL.replace("    .B(a[1]),\n", ""), "pin B of instance _1_ is not connected"),
            (SMALL.replace(".Y(y)", ".Y(_0_)"), "driven by instance"),
            (SMALL.replace(".Y(y)", ".Y(b)"), "driven by instance"),
            (SMALL.replace(".B(a[1])", ".B(y)"), "loop through instances _1_, _2_"),
            (SMALL.replace(".B(b),", ".B(_3_),").replace("wire _0_;", "wire _0_;\n  wire _3_;"), "_3_ at pin B of instance _2_ has no driver"),
        ];
        for (text, says) in cases {
            let netlist = read_netlist(&text).unwrap_or_else(|error| panic!("{says}: {error}"));
            let error = Design::bind(&netlist, &cells()).unwrap_err().to_string();
            assert!(error.contains(says), "{says}: {error}");
        }
    }

    const ADDER: &str = r#"module adder(a, b, c, s, y);
  input [1:0] a;
  input [1:0] b;
  input c;
  output [1:0] s;
  output y;
  wire _0_;
  wire _1_;
  sky130_fd_sc_hd__fa_1 _2_ (
    .A(a[0]),
    .B(b[0]),
    .CIN(c),
    .COUT(_0_),
    .SUM(s[0])
  );
  sky130_fd_sc_hd__fa_1 _3_ (
    .A(a[1]),
    .B(b[1]),
    .CIN(_0_),
    .COUT(_1_),
    .SUM(s[1])
  );
  sky130_fd_sc_hd__nand2_1 _4_ (
    .A(_1_),
    .B(c),
    .Y(y)
  );
endmodule
"#;

    const FA_1: &str = r#"library (test) {
    cell ("sky130_fd_sc_hd__fa_1") {
        pin ("A") { direction : input; }
        pin ("B") { direction : input; }
        pin ("CIN") { direction : input; }
        pin ("COUT") { direction : output; function : "(A&B) | (A&CIN) | (B&CIN)"; }
        pin ("SUM") { direction : output; function : "(!A&!B&CIN) | (!A&B&!CIN) | (A&!B&!CIN) | (A&B&CIN)"; }
    }
}
"#;

    fn adder_cells() -> Vec<CellLogic> {
        let library = crate::kit::liberty_reader::parse_liberty(FA_1).unwrap();
        let mut cells = vec![logic_of_group(library.groups("cell").next().unwrap()).unwrap()];
        cells.extend(self::cells());
        cells
    }

    #[test]
    fn two_output_cell_reads_and_adds() {
        let cells = adder_cells();
        let outputs: Vec<&str> = cells[0].outputs.iter().map(|output| output.pin.as_str()).collect();
        assert_eq!(outputs, ["COUT", "SUM"]);

        // gates listed from the last, so the carry chain must sort them
        let mut netlist = read_netlist(ADDER).unwrap();
        netlist.instances.reverse();
        let design = Design::bind(&netlist, &cells).unwrap();
        assert_eq!(design.gates.iter().map(|g| g.instance.as_str()).collect::<Vec<_>>(), ["_2_", "_3_", "_4_"]);
        let driven: Vec<String> = design.driven().iter().map(|(gate, output)| format!("{}/{}", gate.instance, output.pin)).collect();
        assert_eq!(driven, ["_2_/COUT", "_2_/SUM", "_3_/COUT", "_3_/SUM", "_4_/Y"]);

        let net = |name: &str| design.nets.iter().position(|n| n == name).unwrap();
        for value in 0..32u32 {
            let bits: Vec<bool> = (0..5).map(|bit| value >> bit & 1 == 1).collect();
            let levels = design.settle(&bits);
            let (a, b, c) = (value & 3, value >> 2 & 3, value >> 4 & 1);
            let total = a + b + c;
            assert_eq!(levels[net("s[0]")], total & 1 == 1, "{value}");
            assert_eq!(levels[net("s[1]")], total & 2 == 2, "{value}");
            assert_eq!(levels[net("_1_")], total & 4 == 4, "{value}");
            assert_eq!(levels[net("y")], !(total & 4 == 4 && c == 1), "{value}");
        }
    }

    #[test]
    fn two_output_cells_that_do_not_bind_fail() {
        let cases = [
            (ADDER.replace("    .SUM(s[1])\n", "").replace(".COUT(_1_),", ".COUT(_1_)"), "pin SUM of instance _3_ is not connected"),
            (ADDER.replace(".SUM(s[1])", ".SUM(_1_)"), "_1_ is driven by instance _3_ and by instance _3_"),
            (ADDER.replace(".SUM(s[0])", ".SUM(s[1])"), "s[1] is driven by instance _3_ and by instance _2_"),
            (ADDER.replace(".CIN(c),", ".CIN(_1_),"), "loop through instances _2_, _3_"),
        ];
        for (text, says) in cases {
            let netlist = read_netlist(&text).unwrap_or_else(|error| panic!("{says}: {error}"));
            let error = Design::bind(&netlist, &adder_cells()).unwrap_err().to_string();
            assert!(error.contains(says), "{says}: {error}");
        }
        let library = crate::kit::liberty_reader::parse_liberty(&FA_1.replace("function : \"(A&B) | (A&CIN) | (B&CIN)\";", "")).unwrap();
        assert!(logic_of_group(library.groups("cell").next().unwrap()).is_err());
        let library = crate::kit::liberty_reader::parse_liberty(&FA_1.replace("(A&B) | (A&CIN)", "(A&D) | (A&CIN)")).unwrap();
        assert!(logic_of_group(library.groups("cell").next().unwrap()).unwrap_err().to_string().contains("names D"));
        let no_output = FA_1.replace("direction : output; function : \"(A&B) | (A&CIN) | (B&CIN)\";", "direction : input;");
        let no_output = no_output.replace("direction : output; function : \"(!A&!B&CIN) | (!A&B&!CIN) | (A&!B&!CIN) | (A&B&CIN)\";", "direction : input;");
        let library = crate::kit::liberty_reader::parse_liberty(&no_output).unwrap();
        assert!(logic_of_group(library.groups("cell").next().unwrap()).unwrap_err().to_string().contains("no output pin"));
    }

    #[test]
    fn functions_in_liberty_syntax() {
        let levels = |a: bool, b: bool| move |pin: &str| if pin == "A" { a } else { b };
        for (text, truth) in [
            ("(!A&!B) | (A&B)", [true, false, false, true]),
            ("A ^ B", [false, true, true, false]),
            ("A' + B'", [true, true, true, false]),
            ("!(A * B)", [true, true, true, false]),
            ("!A&B", [false, true, false, false]),
            ("A | B & 0", [false, false, true, true]),
            ("1", [true; 4]),
        ] {
            let function = Expression::parse(text).unwrap();
            for (index, (a, b)) in [(false, false), (false, true), (true, false), (true, true)].into_iter().enumerate() {
                assert_eq!(function.evaluate(&levels(a, b)), truth[index], "{text} at {a} {b}");
            }
        }
        for garbled in ["", "(A&B", "A&", "A B", "A % B", "&A"] {
            assert!(Expression::parse(garbled).is_err(), "{garbled}");
        }
    }

    // ------------------------------------------------------------------------
    // Three-state outputs
    // ------------------------------------------------------------------------

    const BUS: &str = "module bus(a, te, z);\n  input a;\n  input te;\n  output z;\n\
                       sky130_fd_sc_hd__ebufn_4 _1_ (\n    .A(a),\n    .TE_B(te),\n    .Z(z)\n  );\nendmodule\n";

    fn ebufn_4() -> CellLogic {
        CellLogic {
            name: "sky130_fd_sc_hd__ebufn_4".into(),
            inputs: vec!["A".into(), "TE_B".into()],
            outputs: vec![OutputLogic {
                pin: "Z".into(),
                function: Expression::parse("(A)").unwrap(),
                three_state: Some(Expression::parse("(TE_B)").unwrap()),
            }],
        }
    }

    #[test]
    fn disabled_output_keeps_its_charge_and_floats() {
        let design = Design::bind(&read_netlist(BUS).unwrap(), &[ebufn_4()]).unwrap();
        let z = design.nets.iter().position(|net| net == "z").unwrap();

        // enabled, Z follows A
        let driven = design.settle(&[true, false]);
        assert!(driven[z]);
        assert!(design.floating(&driven).is_empty());

        // disabled, Z keeps the level it held, high or low, while A moves
        for held in [true, false] {
            let mut before = vec![false; design.nets.len()];
            before[z] = held;
            let after = design.settle_from(&[!held, true], &before);
            assert_eq!(after[z], held);
            assert_eq!(design.floating(&after), vec![z]);
        }
    }

    #[test]
    fn three_state_of_a_written_cell_is_read_and_checked() {
        let text = |condition: &str| {
            format!(
                "library (demo) {{\n  cell (\"sky130_fd_sc_hd__ebufn_4\") {{\n\
                   pin (A) {{ direction : input; }}\n  pin (TE_B) {{ direction : input; }}\n\
                   pin (Z) {{ direction : output; function : \"(A)\"; three_state : \"{condition}\"; }}\n  }}\n}}\n"
            )
        };
        let group = |condition: &str| crate::kit::liberty_reader::parse_liberty(&text(condition)).unwrap();
        let read = |condition: &str| logic_of_group(group(condition).groups("cell").next().unwrap());
        assert_eq!(read("(TE_B)").unwrap(), ebufn_4());
        let error = format!("{:#}", read("(OE)").unwrap_err());
        assert!(error.contains("names OE"), "{error}");
        assert!(read("(TE_B").is_err());
    }
}
